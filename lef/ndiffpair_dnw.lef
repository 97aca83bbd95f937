# ndiffpair_dnw.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO ndiffpair_dnw
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.3 BY 16.21 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.33 12.65 15.97 13.29 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.33 11.09 15.97 11.73 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.33 13.43 15.97 14.07 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.33 11.87 15.97 12.51 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.695 7.865 14.605 8.345 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.56 1.56 19.74 1.97 ; 
        END 
    END B 
    PIN NW 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.84 0.84 20.46 1.25 ; 
        END 
    END NW 
    OBS 
        LAYER li1 ;
            RECT 1.97 5.665 4.335 7.695 ; 
            RECT 16.965 5.665 19.33 7.695 ; 
            RECT 1.97 8.515 4.335 10.545 ; 
            RECT 16.965 8.515 19.33 10.545 ; 
            RECT 4.165 5.665 4.335 7.695 ; 
            RECT 5.445 5.665 5.615 7.695 ; 
            RECT 6.725 5.665 6.895 7.695 ; 
            RECT 8.005 5.665 8.175 7.695 ; 
            RECT 9.285 5.665 9.455 7.695 ; 
            RECT 10.565 5.665 10.735 7.695 ; 
            RECT 11.845 5.665 12.015 7.695 ; 
            RECT 13.125 5.665 13.295 7.695 ; 
            RECT 14.405 5.665 14.575 7.695 ; 
            RECT 15.685 5.665 15.855 7.695 ; 
            RECT 16.965 5.665 17.135 7.695 ; 
            RECT 4.555 5.32 5.225 5.49 ; 
            RECT 4.165 5.32 4.335 7.695 ; 
            RECT 4.165 5.32 5.225 5.49 ; 
            RECT 5.835 5.32 6.505 5.49 ; 
            RECT 7.115 5.32 7.785 5.49 ; 
            RECT 8.395 5.32 9.065 5.49 ; 
            RECT 9.675 5.32 10.345 5.49 ; 
            RECT 10.955 5.32 11.625 5.49 ; 
            RECT 12.235 5.32 12.905 5.49 ; 
            RECT 13.515 5.32 14.185 5.49 ; 
            RECT 14.795 5.32 15.465 5.49 ; 
            RECT 16.075 5.32 16.745 5.49 ; 
            RECT 16.965 5.32 17.135 7.695 ; 
            RECT 16.075 5.32 17.135 5.49 ; 
            RECT 4.165 8.515 4.335 10.545 ; 
            RECT 5.445 8.515 5.615 10.545 ; 
            RECT 6.725 8.515 6.895 10.545 ; 
            RECT 8.005 8.515 8.175 10.545 ; 
            RECT 9.285 8.515 9.455 10.545 ; 
            RECT 10.565 8.515 10.735 10.545 ; 
            RECT 11.845 8.515 12.015 10.545 ; 
            RECT 13.125 8.515 13.295 10.545 ; 
            RECT 14.405 8.515 14.575 10.545 ; 
            RECT 15.685 8.515 15.855 10.545 ; 
            RECT 16.965 8.515 17.135 10.545 ; 
            RECT 4.555 10.72 5.225 10.89 ; 
            RECT 4.165 8.515 4.335 10.89 ; 
            RECT 4.165 10.72 5.225 10.89 ; 
            RECT 5.835 10.72 6.505 10.89 ; 
            RECT 7.115 10.72 7.785 10.89 ; 
            RECT 8.395 10.72 9.065 10.89 ; 
            RECT 9.675 10.72 10.345 10.89 ; 
            RECT 10.955 10.72 11.625 10.89 ; 
            RECT 12.235 10.72 12.905 10.89 ; 
            RECT 13.515 10.72 14.185 10.89 ; 
            RECT 14.795 10.72 15.465 10.89 ; 
            RECT 16.075 10.72 16.745 10.89 ; 
            RECT 16.965 8.515 17.135 10.89 ; 
            RECT 16.075 10.72 17.135 10.89 ; 
            RECT 1.56 1.56 19.74 1.97 ; 
            RECT 1.56 14.24 19.74 14.65 ; 
            RECT 1.56 1.97 1.97 14.24 ; 
            RECT 19.33 1.97 19.74 14.24 ; 
            RECT 0.84 0.84 20.46 1.25 ; 
            RECT 0.84 14.96 20.46 15.37 ; 
            RECT 0.84 1.25 1.25 14.96 ; 
            RECT 20.05 1.25 20.46 14.96 ; 
        LAYER met1 ;
            RECT 3.52 4.48 3.84 13.29 ; 
            RECT 3.52 4.48 3.84 5.12 ; 
            RECT 3.52 12.65 3.84 13.29 ; 
            RECT 17.46 4.48 17.78 13.29 ; 
            RECT 17.46 4.48 17.78 5.12 ; 
            RECT 17.46 12.65 17.78 13.29 ; 
            RECT 3.06 3.7 3.38 14.07 ; 
            RECT 3.06 3.7 3.38 4.34 ; 
            RECT 3.06 13.43 3.38 14.07 ; 
            RECT 17.92 3.7 18.24 14.07 ; 
            RECT 17.92 3.7 18.24 4.34 ; 
            RECT 17.92 13.43 18.24 14.07 ; 
            RECT 2.6 2.92 2.92 11.73 ; 
            RECT 2.6 2.92 2.92 3.56 ; 
            RECT 2.6 11.09 2.92 11.73 ; 
            RECT 18.38 2.92 18.7 11.73 ; 
            RECT 18.38 2.92 18.7 3.56 ; 
            RECT 18.38 11.09 18.7 11.73 ; 
            RECT 2.14 2.14 2.46 12.51 ; 
            RECT 2.14 2.14 2.46 2.78 ; 
            RECT 2.14 11.87 2.46 12.51 ; 
            RECT 18.84 2.14 19.16 12.51 ; 
            RECT 18.84 2.14 19.16 2.78 ; 
            RECT 18.84 11.87 19.16 12.51 ; 
            RECT 6.695 7.865 14.605 8.345 ; 
            RECT 1.56 1.56 19.74 1.97 ; 
            RECT 0.84 0.84 20.46 1.25 ; 
            RECT 5.415 5.635 5.645 7.725 ; 
            RECT 6.695 5.635 6.925 7.725 ; 
            RECT 7.975 5.635 8.205 7.725 ; 
            RECT 9.255 5.635 9.485 7.725 ; 
            RECT 10.535 5.635 10.765 7.725 ; 
            RECT 11.815 5.635 12.045 7.725 ; 
            RECT 13.095 5.635 13.325 7.725 ; 
            RECT 14.375 5.635 14.605 7.725 ; 
            RECT 15.655 5.635 15.885 7.725 ; 
            RECT 5.875 5.26 6.465 5.55 ; 
            RECT 7.155 5.26 7.745 5.55 ; 
            RECT 8.435 5.26 9.025 5.55 ; 
            RECT 9.715 5.26 10.305 5.55 ; 
            RECT 10.995 5.26 11.585 5.55 ; 
            RECT 12.275 5.26 12.865 5.55 ; 
            RECT 13.555 5.26 14.145 5.55 ; 
            RECT 14.835 5.26 15.425 5.55 ; 
            RECT 6.695 5.635 6.925 8.345 ; 
            RECT 9.255 5.635 9.485 8.345 ; 
            RECT 11.815 5.635 12.045 8.345 ; 
            RECT 14.375 5.635 14.605 8.345 ; 
            RECT 6.695 7.865 14.605 8.345 ; 
            RECT 5.415 4.48 5.645 7.725 ; 
            RECT 5.37 4.48 5.69 5.12 ; 
            RECT 7.975 2.92 8.205 7.725 ; 
            RECT 7.93 2.92 8.25 3.56 ; 
            RECT 10.535 4.48 10.765 7.725 ; 
            RECT 10.49 4.48 10.81 5.12 ; 
            RECT 13.095 2.92 13.325 7.725 ; 
            RECT 13.05 2.92 13.37 3.56 ; 
            RECT 15.655 4.48 15.885 7.725 ; 
            RECT 15.61 4.48 15.93 5.12 ; 
            RECT 5.875 3.7 6.465 5.55 ; 
            RECT 6.01 3.7 6.33 4.34 ; 
            RECT 7.155 2.14 7.745 5.55 ; 
            RECT 7.29 2.14 7.61 2.78 ; 
            RECT 8.435 2.14 9.025 5.55 ; 
            RECT 8.57 2.14 8.89 2.78 ; 
            RECT 9.715 3.7 10.305 5.55 ; 
            RECT 9.85 3.7 10.17 4.34 ; 
            RECT 10.995 3.7 11.585 5.55 ; 
            RECT 11.13 3.7 11.45 4.34 ; 
            RECT 12.275 2.14 12.865 5.55 ; 
            RECT 12.41 2.14 12.73 2.78 ; 
            RECT 13.555 2.14 14.145 5.55 ; 
            RECT 13.69 2.14 14.01 2.78 ; 
            RECT 14.835 3.7 15.425 5.55 ; 
            RECT 14.97 3.7 15.29 4.34 ; 
            RECT 5.415 8.485 5.645 10.575 ; 
            RECT 6.695 8.485 6.925 10.575 ; 
            RECT 7.975 8.485 8.205 10.575 ; 
            RECT 9.255 8.485 9.485 10.575 ; 
            RECT 10.535 8.485 10.765 10.575 ; 
            RECT 11.815 8.485 12.045 10.575 ; 
            RECT 13.095 8.485 13.325 10.575 ; 
            RECT 14.375 8.485 14.605 10.575 ; 
            RECT 15.655 8.485 15.885 10.575 ; 
            RECT 5.875 10.66 6.465 10.95 ; 
            RECT 7.155 10.66 7.745 10.95 ; 
            RECT 8.435 10.66 9.025 10.95 ; 
            RECT 9.715 10.66 10.305 10.95 ; 
            RECT 10.995 10.66 11.585 10.95 ; 
            RECT 12.275 10.66 12.865 10.95 ; 
            RECT 13.555 10.66 14.145 10.95 ; 
            RECT 14.835 10.66 15.425 10.95 ; 
            RECT 6.695 7.865 6.925 10.575 ; 
            RECT 9.255 7.865 9.485 10.575 ; 
            RECT 11.815 7.865 12.045 10.575 ; 
            RECT 14.375 7.865 14.605 10.575 ; 
            RECT 6.695 7.865 14.605 8.345 ; 
            RECT 5.415 8.485 5.645 11.73 ; 
            RECT 5.37 11.09 5.69 11.73 ; 
            RECT 7.975 8.485 8.205 13.29 ; 
            RECT 7.93 12.65 8.25 13.29 ; 
            RECT 10.535 8.485 10.765 11.73 ; 
            RECT 10.49 11.09 10.81 11.73 ; 
            RECT 13.095 8.485 13.325 13.29 ; 
            RECT 13.05 12.65 13.37 13.29 ; 
            RECT 15.655 8.485 15.885 11.73 ; 
            RECT 15.61 11.09 15.93 11.73 ; 
            RECT 5.875 10.66 6.465 12.51 ; 
            RECT 6.01 11.87 6.33 12.51 ; 
            RECT 7.155 10.66 7.745 14.07 ; 
            RECT 7.29 13.43 7.61 14.07 ; 
            RECT 8.435 10.66 9.025 14.07 ; 
            RECT 8.57 13.43 8.89 14.07 ; 
            RECT 9.715 10.66 10.305 12.51 ; 
            RECT 9.85 11.87 10.17 12.51 ; 
            RECT 10.995 10.66 11.585 12.51 ; 
            RECT 11.13 11.87 11.45 12.51 ; 
            RECT 12.275 10.66 12.865 14.07 ; 
            RECT 12.41 13.43 12.73 14.07 ; 
            RECT 13.555 10.66 14.145 14.07 ; 
            RECT 13.69 13.43 14.01 14.07 ; 
            RECT 14.835 10.66 15.425 12.51 ; 
            RECT 14.97 11.87 15.29 12.51 ; 
            RECT 1.56 1.56 19.74 1.97 ; 
            RECT 1.56 14.24 19.74 14.65 ; 
            RECT 1.56 1.97 1.97 14.24 ; 
            RECT 19.33 1.97 19.74 14.24 ; 
            RECT 0.84 0.84 20.46 1.25 ; 
            RECT 0.84 14.96 20.46 15.37 ; 
            RECT 0.84 1.25 1.25 14.96 ; 
            RECT 20.05 1.25 20.46 14.96 ; 
        LAYER met2 ;
            RECT 3.52 4.48 15.97 5.12 ; 
            RECT 3.52 4.48 3.84 5.12 ; 
            RECT 3.52 12.65 15.97 13.29 ; 
            RECT 3.52 12.65 3.84 13.29 ; 
            RECT 5.33 4.48 17.78 5.12 ; 
            RECT 17.46 4.48 17.78 5.12 ; 
            RECT 5.33 12.65 17.78 13.29 ; 
            RECT 17.46 12.65 17.78 13.29 ; 
            RECT 3.06 3.7 15.97 4.34 ; 
            RECT 3.06 3.7 3.38 4.34 ; 
            RECT 3.06 13.43 15.97 14.07 ; 
            RECT 3.06 13.43 3.38 14.07 ; 
            RECT 5.33 3.7 18.24 4.34 ; 
            RECT 17.92 3.7 18.24 4.34 ; 
            RECT 5.33 13.43 18.24 14.07 ; 
            RECT 17.92 13.43 18.24 14.07 ; 
            RECT 2.6 2.92 15.97 3.56 ; 
            RECT 2.6 2.92 2.92 3.56 ; 
            RECT 2.6 11.09 15.97 11.73 ; 
            RECT 2.6 11.09 2.92 11.73 ; 
            RECT 5.33 2.92 18.7 3.56 ; 
            RECT 18.38 2.92 18.7 3.56 ; 
            RECT 5.33 11.09 18.7 11.73 ; 
            RECT 18.38 11.09 18.7 11.73 ; 
            RECT 2.14 2.14 15.97 2.78 ; 
            RECT 2.14 2.14 2.46 2.78 ; 
            RECT 2.14 11.87 15.97 12.51 ; 
            RECT 2.14 11.87 2.46 12.51 ; 
            RECT 5.33 2.14 19.16 2.78 ; 
            RECT 18.84 2.14 19.16 2.78 ; 
            RECT 5.33 11.87 19.16 12.51 ; 
            RECT 18.84 11.87 19.16 12.51 ; 
            RECT 5.33 12.65 15.97 13.29 ; 
            RECT 5.33 11.09 15.97 11.73 ; 
            RECT 5.33 13.43 15.97 14.07 ; 
            RECT 5.33 11.87 15.97 12.51 ; 
            RECT 5.33 4.48 15.97 5.12 ; 
            RECT 5.33 3.7 15.97 4.34 ; 
            RECT 5.33 2.92 15.97 3.56 ; 
            RECT 5.33 2.14 15.97 2.78 ; 
            RECT 5.37 4.48 5.69 5.12 ; 
            RECT 7.93 2.92 8.25 3.56 ; 
            RECT 10.49 4.48 10.81 5.12 ; 
            RECT 13.05 2.92 13.37 3.56 ; 
            RECT 15.61 4.48 15.93 5.12 ; 
            RECT 6.01 3.7 6.33 4.34 ; 
            RECT 7.29 2.14 7.61 2.78 ; 
            RECT 8.57 2.14 8.89 2.78 ; 
            RECT 9.85 3.7 10.17 4.34 ; 
            RECT 11.13 3.7 11.45 4.34 ; 
            RECT 12.41 2.14 12.73 2.78 ; 
            RECT 13.69 2.14 14.01 2.78 ; 
            RECT 14.97 3.7 15.29 4.34 ; 
            RECT 5.33 11.09 15.97 11.73 ; 
            RECT 5.33 11.87 15.97 12.51 ; 
            RECT 5.33 12.65 15.97 13.29 ; 
            RECT 5.33 13.43 15.97 14.07 ; 
            RECT 5.37 11.09 5.69 11.73 ; 
            RECT 7.93 12.65 8.25 13.29 ; 
            RECT 10.49 11.09 10.81 11.73 ; 
            RECT 13.05 12.65 13.37 13.29 ; 
            RECT 15.61 11.09 15.93 11.73 ; 
            RECT 6.01 11.87 6.33 12.51 ; 
            RECT 7.29 13.43 7.61 14.07 ; 
            RECT 8.57 13.43 8.89 14.07 ; 
            RECT 9.85 11.87 10.17 12.51 ; 
            RECT 11.13 11.87 11.45 12.51 ; 
            RECT 12.41 13.43 12.73 14.07 ; 
            RECT 13.69 13.43 14.01 14.07 ; 
            RECT 14.97 11.87 15.29 12.51 ; 
    END 
END ndiffpair_dnw 
END LIBRARY 

