# nmirror.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO nmirror
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 17.31 BY 6.055 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.515 4.71 14.795 5.35 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.515 3.93 14.795 4.57 ; 
        END 
    END OUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 17.185 0.535 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.89 1.355 1.06 3.385 ; 
            RECT 2.17 1.355 2.34 3.385 ; 
            RECT 3.45 1.355 3.62 3.385 ; 
            RECT 4.73 1.355 4.9 3.385 ; 
            RECT 6.01 1.355 6.18 3.385 ; 
            RECT 7.29 1.355 7.46 3.385 ; 
            RECT 8.57 1.355 8.74 3.385 ; 
            RECT 9.85 1.355 10.02 3.385 ; 
            RECT 11.13 1.355 11.3 3.385 ; 
            RECT 12.41 1.355 12.58 3.385 ; 
            RECT 13.69 1.355 13.86 3.385 ; 
            RECT 14.97 1.355 15.14 3.385 ; 
            RECT 16.25 1.355 16.42 3.385 ; 
            RECT 1.28 3.56 1.95 3.73 ; 
            RECT 0.89 1.355 1.06 3.73 ; 
            RECT 0.89 3.56 1.95 3.73 ; 
            RECT 2.56 3.56 3.23 3.73 ; 
            RECT 3.84 3.56 4.51 3.73 ; 
            RECT 5.12 3.56 5.79 3.73 ; 
            RECT 6.4 3.56 7.07 3.73 ; 
            RECT 7.68 3.56 8.35 3.73 ; 
            RECT 8.96 3.56 9.63 3.73 ; 
            RECT 10.24 3.56 10.91 3.73 ; 
            RECT 11.52 3.56 12.19 3.73 ; 
            RECT 12.8 3.56 13.47 3.73 ; 
            RECT 14.08 3.56 14.75 3.73 ; 
            RECT 15.36 3.56 16.03 3.73 ; 
            RECT 16.25 1.355 16.42 3.73 ; 
            RECT 15.36 3.56 16.42 3.73 ; 
            RECT 0.125 0.125 17.185 0.535 ; 
            RECT 0.125 5.52 17.185 5.93 ; 
            RECT 0.125 0.535 0.535 5.52 ; 
            RECT 16.775 0.535 17.185 5.52 ; 
        LAYER met1 ;
            RECT 0.86 0.535 16.45 0.705 ; 
            RECT 0.125 0.125 17.185 0.535 ; 
            RECT 0.86 1.325 1.09 3.415 ; 
            RECT 2.14 1.325 2.37 3.415 ; 
            RECT 3.42 1.325 3.65 3.415 ; 
            RECT 4.7 1.325 4.93 3.415 ; 
            RECT 5.98 1.325 6.21 3.415 ; 
            RECT 7.26 1.325 7.49 3.415 ; 
            RECT 8.54 1.325 8.77 3.415 ; 
            RECT 9.82 1.325 10.05 3.415 ; 
            RECT 11.1 1.325 11.33 3.415 ; 
            RECT 12.38 1.325 12.61 3.415 ; 
            RECT 13.66 1.325 13.89 3.415 ; 
            RECT 14.94 1.325 15.17 3.415 ; 
            RECT 16.22 1.325 16.45 3.415 ; 
            RECT 2.6 3.5 3.19 3.79 ; 
            RECT 3.88 3.5 4.47 3.79 ; 
            RECT 5.16 3.5 5.75 3.79 ; 
            RECT 6.44 3.5 7.03 3.79 ; 
            RECT 7.72 3.5 8.31 3.79 ; 
            RECT 9 3.5 9.59 3.79 ; 
            RECT 10.28 3.5 10.87 3.79 ; 
            RECT 11.56 3.5 12.15 3.79 ; 
            RECT 12.84 3.5 13.43 3.79 ; 
            RECT 14.12 3.5 14.71 3.79 ; 
            RECT 0.86 0.705 1.09 3.415 ; 
            RECT 2.14 0.705 2.37 3.415 ; 
            RECT 4.7 0.705 4.93 3.415 ; 
            RECT 7.26 0.705 7.49 3.415 ; 
            RECT 9.82 0.705 10.05 3.415 ; 
            RECT 12.38 0.705 12.61 3.415 ; 
            RECT 14.94 0.705 15.17 3.415 ; 
            RECT 16.22 0.705 16.45 3.415 ; 
            RECT 0.86 0.705 16.45 1.185 ; 
            RECT 3.42 1.325 3.65 4.57 ; 
            RECT 3.375 3.93 3.695 4.57 ; 
            RECT 5.98 1.325 6.21 4.57 ; 
            RECT 5.935 3.93 6.255 4.57 ; 
            RECT 8.54 1.325 8.77 5.35 ; 
            RECT 8.495 4.71 8.815 5.35 ; 
            RECT 11.1 1.325 11.33 4.57 ; 
            RECT 11.055 3.93 11.375 4.57 ; 
            RECT 13.66 1.325 13.89 4.57 ; 
            RECT 13.615 3.93 13.935 4.57 ; 
            RECT 2.6 3.5 3.19 5.35 ; 
            RECT 2.735 4.71 3.055 5.35 ; 
            RECT 3.88 3.5 4.47 5.35 ; 
            RECT 4.015 4.71 4.335 5.35 ; 
            RECT 5.16 3.5 5.75 5.35 ; 
            RECT 5.295 4.71 5.615 5.35 ; 
            RECT 6.44 3.5 7.03 5.35 ; 
            RECT 6.575 4.71 6.895 5.35 ; 
            RECT 7.72 3.5 8.31 5.35 ; 
            RECT 7.855 4.71 8.175 5.35 ; 
            RECT 9 3.5 9.59 5.35 ; 
            RECT 9.135 4.71 9.455 5.35 ; 
            RECT 10.28 3.5 10.87 5.35 ; 
            RECT 10.415 4.71 10.735 5.35 ; 
            RECT 11.56 3.5 12.15 5.35 ; 
            RECT 11.695 4.71 12.015 5.35 ; 
            RECT 12.84 3.5 13.43 5.35 ; 
            RECT 12.975 4.71 13.295 5.35 ; 
            RECT 14.12 3.5 14.71 5.35 ; 
            RECT 14.255 4.71 14.575 5.35 ; 
            RECT 0.125 0.125 17.185 0.535 ; 
            RECT 0.125 5.52 17.185 5.93 ; 
            RECT 0.125 0.535 0.535 5.52 ; 
            RECT 16.775 0.535 17.185 5.52 ; 
        LAYER met2 ;
            RECT 2.515 4.71 14.795 5.35 ; 
            RECT 2.515 3.93 14.795 4.57 ; 
            RECT 2.515 3.93 14.795 4.57 ; 
            RECT 2.515 4.71 14.795 5.35 ; 
            RECT 3.375 3.93 3.695 4.57 ; 
            RECT 5.935 3.93 6.255 4.57 ; 
            RECT 8.495 4.71 8.815 5.35 ; 
            RECT 11.055 3.93 11.375 4.57 ; 
            RECT 13.615 3.93 13.935 4.57 ; 
            RECT 2.735 4.71 3.055 5.35 ; 
            RECT 4.015 4.71 4.335 5.35 ; 
            RECT 5.295 4.71 5.615 5.35 ; 
            RECT 6.575 4.71 6.895 5.35 ; 
            RECT 7.855 4.71 8.175 5.35 ; 
            RECT 9.135 4.71 9.455 5.35 ; 
            RECT 10.415 4.71 10.735 5.35 ; 
            RECT 11.695 4.71 12.015 5.35 ; 
            RECT 12.975 4.71 13.295 5.35 ; 
            RECT 14.255 4.71 14.575 5.35 ; 
    END 
END nmirror 
END LIBRARY 

