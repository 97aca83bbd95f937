# nmos_interdigitated.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO nmos_interdigitated
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.75 BY 7.615 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.055 3.93 12.695 4.57 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.055 5.49 12.695 6.13 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.055 4.71 12.695 5.35 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.055 6.27 12.695 6.91 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.42 0.705 11.33 1.185 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 14.625 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.535 1.355 1.06 3.385 ; 
            RECT 13.69 1.355 14.215 3.385 ; 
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
            RECT 13.69 1.355 13.86 3.73 ; 
            RECT 12.8 3.56 13.86 3.73 ; 
            RECT 0.125 0.125 14.625 0.535 ; 
            RECT 0.125 7.08 14.625 7.49 ; 
            RECT 0.125 0.535 0.535 7.08 ; 
            RECT 14.215 0.535 14.625 7.08 ; 
        LAYER met1 ;
            RECT 3.42 0.705 11.33 1.185 ; 
            RECT 0.125 0.125 14.625 0.535 ; 
            RECT 2.14 1.325 2.37 3.415 ; 
            RECT 3.42 1.325 3.65 3.415 ; 
            RECT 4.7 1.325 4.93 3.415 ; 
            RECT 5.98 1.325 6.21 3.415 ; 
            RECT 7.26 1.325 7.49 3.415 ; 
            RECT 8.54 1.325 8.77 3.415 ; 
            RECT 9.82 1.325 10.05 3.415 ; 
            RECT 11.1 1.325 11.33 3.415 ; 
            RECT 12.38 1.325 12.61 3.415 ; 
            RECT 2.6 3.5 3.19 3.79 ; 
            RECT 3.88 3.5 4.47 3.79 ; 
            RECT 5.16 3.5 5.75 3.79 ; 
            RECT 6.44 3.5 7.03 3.79 ; 
            RECT 7.72 3.5 8.31 3.79 ; 
            RECT 9 3.5 9.59 3.79 ; 
            RECT 10.28 3.5 10.87 3.79 ; 
            RECT 11.56 3.5 12.15 3.79 ; 
            RECT 3.42 0.705 3.65 3.415 ; 
            RECT 5.98 0.705 6.21 3.415 ; 
            RECT 8.54 0.705 8.77 3.415 ; 
            RECT 11.1 0.705 11.33 3.415 ; 
            RECT 3.42 0.705 11.33 1.185 ; 
            RECT 2.14 1.325 2.37 4.57 ; 
            RECT 2.095 3.93 2.415 4.57 ; 
            RECT 4.7 1.325 4.93 6.13 ; 
            RECT 4.655 5.49 4.975 6.13 ; 
            RECT 7.26 1.325 7.49 4.57 ; 
            RECT 7.215 3.93 7.535 4.57 ; 
            RECT 9.82 1.325 10.05 6.13 ; 
            RECT 9.775 5.49 10.095 6.13 ; 
            RECT 12.38 1.325 12.61 4.57 ; 
            RECT 12.335 3.93 12.655 4.57 ; 
            RECT 2.6 3.5 3.19 5.35 ; 
            RECT 2.735 4.71 3.055 5.35 ; 
            RECT 3.88 3.5 4.47 6.91 ; 
            RECT 4.015 6.27 4.335 6.91 ; 
            RECT 5.16 3.5 5.75 6.91 ; 
            RECT 5.295 6.27 5.615 6.91 ; 
            RECT 6.44 3.5 7.03 5.35 ; 
            RECT 6.575 4.71 6.895 5.35 ; 
            RECT 7.72 3.5 8.31 5.35 ; 
            RECT 7.855 4.71 8.175 5.35 ; 
            RECT 9 3.5 9.59 6.91 ; 
            RECT 9.135 6.27 9.455 6.91 ; 
            RECT 10.28 3.5 10.87 6.91 ; 
            RECT 10.415 6.27 10.735 6.91 ; 
            RECT 11.56 3.5 12.15 5.35 ; 
            RECT 11.695 4.71 12.015 5.35 ; 
            RECT 0.125 0.125 14.625 0.535 ; 
            RECT 0.125 7.08 14.625 7.49 ; 
            RECT 0.125 0.535 0.535 7.08 ; 
            RECT 14.215 0.535 14.625 7.08 ; 
        LAYER met2 ;
            RECT 2.055 3.93 12.695 4.57 ; 
            RECT 2.055 5.49 12.695 6.13 ; 
            RECT 2.055 4.71 12.695 5.35 ; 
            RECT 2.055 6.27 12.695 6.91 ; 
            RECT 2.055 3.93 12.695 4.57 ; 
            RECT 2.055 4.71 12.695 5.35 ; 
            RECT 2.055 5.49 12.695 6.13 ; 
            RECT 2.055 6.27 12.695 6.91 ; 
            RECT 2.095 3.93 2.415 4.57 ; 
            RECT 4.655 5.49 4.975 6.13 ; 
            RECT 7.215 3.93 7.535 4.57 ; 
            RECT 9.775 5.49 10.095 6.13 ; 
            RECT 12.335 3.93 12.655 4.57 ; 
            RECT 2.735 4.71 3.055 5.35 ; 
            RECT 4.015 6.27 4.335 6.91 ; 
            RECT 5.295 6.27 5.615 6.91 ; 
            RECT 6.575 4.71 6.895 5.35 ; 
            RECT 7.855 4.71 8.175 5.35 ; 
            RECT 9.135 6.27 9.455 6.91 ; 
            RECT 10.415 6.27 10.735 6.91 ; 
            RECT 11.695 4.71 12.015 5.35 ; 
    END 
END nmos_interdigitated 
END LIBRARY 

