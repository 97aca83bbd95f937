# ndiffpair.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO ndiffpair
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 18.43 BY 13.34 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.895 11.215 14.535 11.855 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.895 9.655 14.535 10.295 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.895 11.995 14.535 12.635 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.895 10.435 14.535 11.075 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.26 6.43 13.17 6.91 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 18.305 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.535 4.23 2.9 6.26 ; 
            RECT 15.53 4.23 17.895 6.26 ; 
            RECT 0.535 7.08 2.9 9.11 ; 
            RECT 15.53 7.08 17.895 9.11 ; 
            RECT 2.73 4.23 2.9 6.26 ; 
            RECT 4.01 4.23 4.18 6.26 ; 
            RECT 5.29 4.23 5.46 6.26 ; 
            RECT 6.57 4.23 6.74 6.26 ; 
            RECT 7.85 4.23 8.02 6.26 ; 
            RECT 9.13 4.23 9.3 6.26 ; 
            RECT 10.41 4.23 10.58 6.26 ; 
            RECT 11.69 4.23 11.86 6.26 ; 
            RECT 12.97 4.23 13.14 6.26 ; 
            RECT 14.25 4.23 14.42 6.26 ; 
            RECT 15.53 4.23 15.7 6.26 ; 
            RECT 3.12 3.885 3.79 4.055 ; 
            RECT 2.73 3.885 2.9 6.26 ; 
            RECT 2.73 3.885 3.79 4.055 ; 
            RECT 4.4 3.885 5.07 4.055 ; 
            RECT 5.68 3.885 6.35 4.055 ; 
            RECT 6.96 3.885 7.63 4.055 ; 
            RECT 8.24 3.885 8.91 4.055 ; 
            RECT 9.52 3.885 10.19 4.055 ; 
            RECT 10.8 3.885 11.47 4.055 ; 
            RECT 12.08 3.885 12.75 4.055 ; 
            RECT 13.36 3.885 14.03 4.055 ; 
            RECT 14.64 3.885 15.31 4.055 ; 
            RECT 15.53 3.885 15.7 6.26 ; 
            RECT 14.64 3.885 15.7 4.055 ; 
            RECT 2.73 7.08 2.9 9.11 ; 
            RECT 4.01 7.08 4.18 9.11 ; 
            RECT 5.29 7.08 5.46 9.11 ; 
            RECT 6.57 7.08 6.74 9.11 ; 
            RECT 7.85 7.08 8.02 9.11 ; 
            RECT 9.13 7.08 9.3 9.11 ; 
            RECT 10.41 7.08 10.58 9.11 ; 
            RECT 11.69 7.08 11.86 9.11 ; 
            RECT 12.97 7.08 13.14 9.11 ; 
            RECT 14.25 7.08 14.42 9.11 ; 
            RECT 15.53 7.08 15.7 9.11 ; 
            RECT 3.12 9.285 3.79 9.455 ; 
            RECT 2.73 7.08 2.9 9.455 ; 
            RECT 2.73 9.285 3.79 9.455 ; 
            RECT 4.4 9.285 5.07 9.455 ; 
            RECT 5.68 9.285 6.35 9.455 ; 
            RECT 6.96 9.285 7.63 9.455 ; 
            RECT 8.24 9.285 8.91 9.455 ; 
            RECT 9.52 9.285 10.19 9.455 ; 
            RECT 10.8 9.285 11.47 9.455 ; 
            RECT 12.08 9.285 12.75 9.455 ; 
            RECT 13.36 9.285 14.03 9.455 ; 
            RECT 14.64 9.285 15.31 9.455 ; 
            RECT 15.53 7.08 15.7 9.455 ; 
            RECT 14.64 9.285 15.7 9.455 ; 
            RECT 0.125 0.125 18.305 0.535 ; 
            RECT 0.125 12.805 18.305 13.215 ; 
            RECT 0.125 0.535 0.535 12.805 ; 
            RECT 17.895 0.535 18.305 12.805 ; 
        LAYER met1 ;
            RECT 2.085 3.045 2.405 11.855 ; 
            RECT 2.085 3.045 2.405 3.685 ; 
            RECT 2.085 11.215 2.405 11.855 ; 
            RECT 16.025 3.045 16.345 11.855 ; 
            RECT 16.025 3.045 16.345 3.685 ; 
            RECT 16.025 11.215 16.345 11.855 ; 
            RECT 1.625 2.265 1.945 12.635 ; 
            RECT 1.625 2.265 1.945 2.905 ; 
            RECT 1.625 11.995 1.945 12.635 ; 
            RECT 16.485 2.265 16.805 12.635 ; 
            RECT 16.485 2.265 16.805 2.905 ; 
            RECT 16.485 11.995 16.805 12.635 ; 
            RECT 1.165 1.485 1.485 10.295 ; 
            RECT 1.165 1.485 1.485 2.125 ; 
            RECT 1.165 9.655 1.485 10.295 ; 
            RECT 16.945 1.485 17.265 10.295 ; 
            RECT 16.945 1.485 17.265 2.125 ; 
            RECT 16.945 9.655 17.265 10.295 ; 
            RECT 0.705 0.705 1.025 11.075 ; 
            RECT 0.705 0.705 1.025 1.345 ; 
            RECT 0.705 10.435 1.025 11.075 ; 
            RECT 17.405 0.705 17.725 11.075 ; 
            RECT 17.405 0.705 17.725 1.345 ; 
            RECT 17.405 10.435 17.725 11.075 ; 
            RECT 5.26 6.43 13.17 6.91 ; 
            RECT 0.125 0.125 18.305 0.535 ; 
            RECT 3.98 4.2 4.21 6.29 ; 
            RECT 5.26 4.2 5.49 6.29 ; 
            RECT 6.54 4.2 6.77 6.29 ; 
            RECT 7.82 4.2 8.05 6.29 ; 
            RECT 9.1 4.2 9.33 6.29 ; 
            RECT 10.38 4.2 10.61 6.29 ; 
            RECT 11.66 4.2 11.89 6.29 ; 
            RECT 12.94 4.2 13.17 6.29 ; 
            RECT 14.22 4.2 14.45 6.29 ; 
            RECT 4.44 3.825 5.03 4.115 ; 
            RECT 5.72 3.825 6.31 4.115 ; 
            RECT 7 3.825 7.59 4.115 ; 
            RECT 8.28 3.825 8.87 4.115 ; 
            RECT 9.56 3.825 10.15 4.115 ; 
            RECT 10.84 3.825 11.43 4.115 ; 
            RECT 12.12 3.825 12.71 4.115 ; 
            RECT 13.4 3.825 13.99 4.115 ; 
            RECT 5.26 4.2 5.49 6.91 ; 
            RECT 7.82 4.2 8.05 6.91 ; 
            RECT 10.38 4.2 10.61 6.91 ; 
            RECT 12.94 4.2 13.17 6.91 ; 
            RECT 5.26 6.43 13.17 6.91 ; 
            RECT 3.98 3.045 4.21 6.29 ; 
            RECT 3.935 3.045 4.255 3.685 ; 
            RECT 6.54 1.485 6.77 6.29 ; 
            RECT 6.495 1.485 6.815 2.125 ; 
            RECT 9.1 3.045 9.33 6.29 ; 
            RECT 9.055 3.045 9.375 3.685 ; 
            RECT 11.66 1.485 11.89 6.29 ; 
            RECT 11.615 1.485 11.935 2.125 ; 
            RECT 14.22 3.045 14.45 6.29 ; 
            RECT 14.175 3.045 14.495 3.685 ; 
            RECT 4.44 2.265 5.03 4.115 ; 
            RECT 4.575 2.265 4.895 2.905 ; 
            RECT 5.72 0.705 6.31 4.115 ; 
            RECT 5.855 0.705 6.175 1.345 ; 
            RECT 7 0.705 7.59 4.115 ; 
            RECT 7.135 0.705 7.455 1.345 ; 
            RECT 8.28 2.265 8.87 4.115 ; 
            RECT 8.415 2.265 8.735 2.905 ; 
            RECT 9.56 2.265 10.15 4.115 ; 
            RECT 9.695 2.265 10.015 2.905 ; 
            RECT 10.84 0.705 11.43 4.115 ; 
            RECT 10.975 0.705 11.295 1.345 ; 
            RECT 12.12 0.705 12.71 4.115 ; 
            RECT 12.255 0.705 12.575 1.345 ; 
            RECT 13.4 2.265 13.99 4.115 ; 
            RECT 13.535 2.265 13.855 2.905 ; 
            RECT 3.98 7.05 4.21 9.14 ; 
            RECT 5.26 7.05 5.49 9.14 ; 
            RECT 6.54 7.05 6.77 9.14 ; 
            RECT 7.82 7.05 8.05 9.14 ; 
            RECT 9.1 7.05 9.33 9.14 ; 
            RECT 10.38 7.05 10.61 9.14 ; 
            RECT 11.66 7.05 11.89 9.14 ; 
            RECT 12.94 7.05 13.17 9.14 ; 
            RECT 14.22 7.05 14.45 9.14 ; 
            RECT 4.44 9.225 5.03 9.515 ; 
            RECT 5.72 9.225 6.31 9.515 ; 
            RECT 7 9.225 7.59 9.515 ; 
            RECT 8.28 9.225 8.87 9.515 ; 
            RECT 9.56 9.225 10.15 9.515 ; 
            RECT 10.84 9.225 11.43 9.515 ; 
            RECT 12.12 9.225 12.71 9.515 ; 
            RECT 13.4 9.225 13.99 9.515 ; 
            RECT 5.26 6.43 5.49 9.14 ; 
            RECT 7.82 6.43 8.05 9.14 ; 
            RECT 10.38 6.43 10.61 9.14 ; 
            RECT 12.94 6.43 13.17 9.14 ; 
            RECT 5.26 6.43 13.17 6.91 ; 
            RECT 3.98 7.05 4.21 10.295 ; 
            RECT 3.935 9.655 4.255 10.295 ; 
            RECT 6.54 7.05 6.77 11.855 ; 
            RECT 6.495 11.215 6.815 11.855 ; 
            RECT 9.1 7.05 9.33 10.295 ; 
            RECT 9.055 9.655 9.375 10.295 ; 
            RECT 11.66 7.05 11.89 11.855 ; 
            RECT 11.615 11.215 11.935 11.855 ; 
            RECT 14.22 7.05 14.45 10.295 ; 
            RECT 14.175 9.655 14.495 10.295 ; 
            RECT 4.44 9.225 5.03 11.075 ; 
            RECT 4.575 10.435 4.895 11.075 ; 
            RECT 5.72 9.225 6.31 12.635 ; 
            RECT 5.855 11.995 6.175 12.635 ; 
            RECT 7 9.225 7.59 12.635 ; 
            RECT 7.135 11.995 7.455 12.635 ; 
            RECT 8.28 9.225 8.87 11.075 ; 
            RECT 8.415 10.435 8.735 11.075 ; 
            RECT 9.56 9.225 10.15 11.075 ; 
            RECT 9.695 10.435 10.015 11.075 ; 
            RECT 10.84 9.225 11.43 12.635 ; 
            RECT 10.975 11.995 11.295 12.635 ; 
            RECT 12.12 9.225 12.71 12.635 ; 
            RECT 12.255 11.995 12.575 12.635 ; 
            RECT 13.4 9.225 13.99 11.075 ; 
            RECT 13.535 10.435 13.855 11.075 ; 
            RECT 0.125 0.125 18.305 0.535 ; 
            RECT 0.125 12.805 18.305 13.215 ; 
            RECT 0.125 0.535 0.535 12.805 ; 
            RECT 17.895 0.535 18.305 12.805 ; 
        LAYER met2 ;
            RECT 2.085 3.045 14.535 3.685 ; 
            RECT 2.085 3.045 2.405 3.685 ; 
            RECT 2.085 11.215 14.535 11.855 ; 
            RECT 2.085 11.215 2.405 11.855 ; 
            RECT 3.895 3.045 16.345 3.685 ; 
            RECT 16.025 3.045 16.345 3.685 ; 
            RECT 3.895 11.215 16.345 11.855 ; 
            RECT 16.025 11.215 16.345 11.855 ; 
            RECT 1.625 2.265 14.535 2.905 ; 
            RECT 1.625 2.265 1.945 2.905 ; 
            RECT 1.625 11.995 14.535 12.635 ; 
            RECT 1.625 11.995 1.945 12.635 ; 
            RECT 3.895 2.265 16.805 2.905 ; 
            RECT 16.485 2.265 16.805 2.905 ; 
            RECT 3.895 11.995 16.805 12.635 ; 
            RECT 16.485 11.995 16.805 12.635 ; 
            RECT 1.165 1.485 14.535 2.125 ; 
            RECT 1.165 1.485 1.485 2.125 ; 
            RECT 1.165 9.655 14.535 10.295 ; 
            RECT 1.165 9.655 1.485 10.295 ; 
            RECT 3.895 1.485 17.265 2.125 ; 
            RECT 16.945 1.485 17.265 2.125 ; 
            RECT 3.895 9.655 17.265 10.295 ; 
            RECT 16.945 9.655 17.265 10.295 ; 
            RECT 0.705 0.705 14.535 1.345 ; 
            RECT 0.705 0.705 1.025 1.345 ; 
            RECT 0.705 10.435 14.535 11.075 ; 
            RECT 0.705 10.435 1.025 11.075 ; 
            RECT 3.895 0.705 17.725 1.345 ; 
            RECT 17.405 0.705 17.725 1.345 ; 
            RECT 3.895 10.435 17.725 11.075 ; 
            RECT 17.405 10.435 17.725 11.075 ; 
            RECT 3.895 11.215 14.535 11.855 ; 
            RECT 3.895 9.655 14.535 10.295 ; 
            RECT 3.895 11.995 14.535 12.635 ; 
            RECT 3.895 10.435 14.535 11.075 ; 
            RECT 3.895 3.045 14.535 3.685 ; 
            RECT 3.895 2.265 14.535 2.905 ; 
            RECT 3.895 1.485 14.535 2.125 ; 
            RECT 3.895 0.705 14.535 1.345 ; 
            RECT 3.935 3.045 4.255 3.685 ; 
            RECT 6.495 1.485 6.815 2.125 ; 
            RECT 9.055 3.045 9.375 3.685 ; 
            RECT 11.615 1.485 11.935 2.125 ; 
            RECT 14.175 3.045 14.495 3.685 ; 
            RECT 4.575 2.265 4.895 2.905 ; 
            RECT 5.855 0.705 6.175 1.345 ; 
            RECT 7.135 0.705 7.455 1.345 ; 
            RECT 8.415 2.265 8.735 2.905 ; 
            RECT 9.695 2.265 10.015 2.905 ; 
            RECT 10.975 0.705 11.295 1.345 ; 
            RECT 12.255 0.705 12.575 1.345 ; 
            RECT 13.535 2.265 13.855 2.905 ; 
            RECT 3.895 9.655 14.535 10.295 ; 
            RECT 3.895 10.435 14.535 11.075 ; 
            RECT 3.895 11.215 14.535 11.855 ; 
            RECT 3.895 11.995 14.535 12.635 ; 
            RECT 3.935 9.655 4.255 10.295 ; 
            RECT 6.495 11.215 6.815 11.855 ; 
            RECT 9.055 9.655 9.375 10.295 ; 
            RECT 11.615 11.215 11.935 11.855 ; 
            RECT 14.175 9.655 14.495 10.295 ; 
            RECT 4.575 10.435 4.895 11.075 ; 
            RECT 5.855 11.995 6.175 12.635 ; 
            RECT 7.135 11.995 7.455 12.635 ; 
            RECT 8.415 10.435 8.735 11.075 ; 
            RECT 9.695 10.435 10.015 11.075 ; 
            RECT 10.975 11.995 11.295 12.635 ; 
            RECT 12.255 11.995 12.575 12.635 ; 
            RECT 13.535 10.435 13.855 11.075 ; 
    END 
END ndiffpair 
END LIBRARY 

