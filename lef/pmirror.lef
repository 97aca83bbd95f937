# pmirror.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO pmirror
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.58 BY 14.22 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.03 12.82 8.55 13.46 ; 
        END 
    END IN 
    PIN OUT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.03 12.04 8.55 12.68 ; 
        END 
    END OUT 
    PIN VDD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 11.4 0.59 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 1.865 2.75 2.035 6.82 ; 
            RECT 3.145 2.75 3.315 6.82 ; 
            RECT 4.425 2.75 4.595 6.82 ; 
            RECT 5.705 2.75 5.875 6.82 ; 
            RECT 6.985 2.75 7.155 6.82 ; 
            RECT 8.265 2.75 8.435 6.82 ; 
            RECT 9.545 2.75 9.715 6.82 ; 
            RECT 2.255 2.38 2.925 2.55 ; 
            RECT 1.865 2.38 2.035 6.82 ; 
            RECT 1.865 2.38 2.925 2.55 ; 
            RECT 3.535 2.38 4.205 2.55 ; 
            RECT 4.815 2.38 5.485 2.55 ; 
            RECT 6.095 2.38 6.765 2.55 ; 
            RECT 7.375 2.38 8.045 2.55 ; 
            RECT 8.655 2.38 9.325 2.55 ; 
            RECT 9.545 2.38 9.715 6.82 ; 
            RECT 8.655 2.38 9.715 2.55 ; 
            RECT 1.865 7.4 2.035 11.47 ; 
            RECT 3.145 7.4 3.315 11.47 ; 
            RECT 4.425 7.4 4.595 11.47 ; 
            RECT 5.705 7.4 5.875 11.47 ; 
            RECT 6.985 7.4 7.155 11.47 ; 
            RECT 8.265 7.4 8.435 11.47 ; 
            RECT 9.545 7.4 9.715 11.47 ; 
            RECT 2.255 11.67 2.925 11.84 ; 
            RECT 1.865 7.4 2.035 11.84 ; 
            RECT 1.865 11.67 2.925 11.84 ; 
            RECT 3.535 11.67 4.205 11.84 ; 
            RECT 4.815 11.67 5.485 11.84 ; 
            RECT 6.095 11.67 6.765 11.84 ; 
            RECT 7.375 11.67 8.045 11.84 ; 
            RECT 8.655 11.67 9.325 11.84 ; 
            RECT 9.545 7.4 9.715 11.84 ; 
            RECT 8.655 11.67 9.715 11.84 ; 
            RECT 0.18 0.18 11.4 0.59 ; 
            RECT 0.18 13.63 11.4 14.04 ; 
            RECT 0.18 0.59 0.59 13.63 ; 
            RECT 10.99 0.59 11.4 13.63 ; 
        LAYER met1 ;
            RECT 1.22 1.54 1.54 13.46 ; 
            RECT 1.22 1.54 1.54 2.18 ; 
            RECT 1.22 12.82 1.54 13.46 ; 
            RECT 10.04 1.54 10.36 13.46 ; 
            RECT 10.04 1.54 10.36 2.18 ; 
            RECT 10.04 12.82 10.36 13.46 ; 
            RECT 0.76 0.76 1.08 12.68 ; 
            RECT 0.76 0.76 1.08 1.4 ; 
            RECT 0.76 12.04 1.08 12.68 ; 
            RECT 10.5 0.76 10.82 12.68 ; 
            RECT 10.5 0.76 10.82 1.4 ; 
            RECT 10.5 12.04 10.82 12.68 ; 
            RECT 0.225 6.95 0.545 7.27 ; 
            RECT 1.835 6.95 2.155 7.27 ; 
            RECT 11.035 6.95 11.355 7.27 ; 
            RECT 9.425 6.95 9.745 7.27 ; 
            RECT 0.18 0.18 11.4 0.59 ; 
            RECT 1.835 2.84 2.065 6.73 ; 
            RECT 3.115 2.84 3.345 6.73 ; 
            RECT 4.395 2.84 4.625 6.73 ; 
            RECT 5.675 2.84 5.905 6.73 ; 
            RECT 6.955 2.84 7.185 6.73 ; 
            RECT 8.235 2.84 8.465 6.73 ; 
            RECT 9.515 2.84 9.745 6.73 ; 
            RECT 3.575 2.32 4.165 2.61 ; 
            RECT 4.855 2.32 5.445 2.61 ; 
            RECT 6.135 2.32 6.725 2.61 ; 
            RECT 7.415 2.32 8.005 2.61 ; 
            RECT 1.835 2.84 2.065 7.35 ; 
            RECT 4.395 2.84 4.625 7.35 ; 
            RECT 6.955 2.84 7.185 7.35 ; 
            RECT 9.515 2.84 9.745 7.35 ; 
            RECT 1.835 6.87 9.745 7.35 ; 
            RECT 3.115 1.54 3.345 6.73 ; 
            RECT 3.07 1.54 3.39 2.18 ; 
            RECT 5.675 0.76 5.905 6.73 ; 
            RECT 5.63 0.76 5.95 1.4 ; 
            RECT 8.235 1.54 8.465 6.73 ; 
            RECT 8.19 1.54 8.51 2.18 ; 
            RECT 3.575 1.54 4.165 2.61 ; 
            RECT 3.71 1.54 4.03 2.18 ; 
            RECT 4.855 1.54 5.445 2.61 ; 
            RECT 4.99 1.54 5.31 2.18 ; 
            RECT 6.135 1.54 6.725 2.61 ; 
            RECT 6.27 1.54 6.59 2.18 ; 
            RECT 7.415 1.54 8.005 2.61 ; 
            RECT 7.55 1.54 7.87 2.18 ; 
            RECT 1.835 7.49 2.065 11.38 ; 
            RECT 3.115 7.49 3.345 11.38 ; 
            RECT 4.395 7.49 4.625 11.38 ; 
            RECT 5.675 7.49 5.905 11.38 ; 
            RECT 6.955 7.49 7.185 11.38 ; 
            RECT 8.235 7.49 8.465 11.38 ; 
            RECT 9.515 7.49 9.745 11.38 ; 
            RECT 3.575 11.61 4.165 11.9 ; 
            RECT 4.855 11.61 5.445 11.9 ; 
            RECT 6.135 11.61 6.725 11.9 ; 
            RECT 7.415 11.61 8.005 11.9 ; 
            RECT 1.835 6.87 2.065 11.38 ; 
            RECT 4.395 6.87 4.625 11.38 ; 
            RECT 6.955 6.87 7.185 11.38 ; 
            RECT 9.515 6.87 9.745 11.38 ; 
            RECT 1.835 6.87 9.745 7.35 ; 
            RECT 3.115 7.49 3.345 12.68 ; 
            RECT 3.07 12.04 3.39 12.68 ; 
            RECT 5.675 7.49 5.905 13.46 ; 
            RECT 5.63 12.82 5.95 13.46 ; 
            RECT 8.235 7.49 8.465 12.68 ; 
            RECT 8.19 12.04 8.51 12.68 ; 
            RECT 3.575 11.61 4.165 13.46 ; 
            RECT 3.71 12.82 4.03 13.46 ; 
            RECT 4.855 11.61 5.445 13.46 ; 
            RECT 4.99 12.82 5.31 13.46 ; 
            RECT 6.135 11.61 6.725 13.46 ; 
            RECT 6.27 12.82 6.59 13.46 ; 
            RECT 7.415 11.61 8.005 13.46 ; 
            RECT 7.55 12.82 7.87 13.46 ; 
            RECT 0.18 0.18 11.4 0.59 ; 
            RECT 0.18 13.63 11.4 14.04 ; 
            RECT 0.18 0.59 0.59 13.63 ; 
            RECT 10.99 0.59 11.4 13.63 ; 
        LAYER met2 ;
            RECT 1.22 1.54 8.55 2.18 ; 
            RECT 1.22 1.54 1.54 2.18 ; 
            RECT 1.22 12.82 8.55 13.46 ; 
            RECT 1.22 12.82 1.54 13.46 ; 
            RECT 3.03 1.54 10.36 2.18 ; 
            RECT 10.04 1.54 10.36 2.18 ; 
            RECT 3.03 12.82 10.36 13.46 ; 
            RECT 10.04 12.82 10.36 13.46 ; 
            RECT 0.76 0.76 8.55 1.4 ; 
            RECT 0.76 0.76 1.08 1.4 ; 
            RECT 0.76 12.04 8.55 12.68 ; 
            RECT 0.76 12.04 1.08 12.68 ; 
            RECT 3.03 0.76 10.82 1.4 ; 
            RECT 10.5 0.76 10.82 1.4 ; 
            RECT 3.03 12.04 10.82 12.68 ; 
            RECT 10.5 12.04 10.82 12.68 ; 
            RECT 0.18 6.87 2.155 7.35 ; 
            RECT 0.225 6.95 0.545 7.27 ; 
            RECT 1.835 6.95 2.155 7.27 ; 
            RECT 9.425 6.87 11.4 7.35 ; 
            RECT 11.035 6.95 11.355 7.27 ; 
            RECT 9.425 6.95 9.745 7.27 ; 
            RECT 3.03 12.82 8.55 13.46 ; 
            RECT 3.03 12.04 8.55 12.68 ; 
            RECT 3.03 1.54 8.55 2.18 ; 
            RECT 3.03 0.76 8.55 1.4 ; 
            RECT 3.07 1.54 3.39 2.18 ; 
            RECT 5.63 0.76 5.95 1.4 ; 
            RECT 8.19 1.54 8.51 2.18 ; 
            RECT 3.71 1.54 4.03 2.18 ; 
            RECT 4.99 1.54 5.31 2.18 ; 
            RECT 6.27 1.54 6.59 2.18 ; 
            RECT 7.55 1.54 7.87 2.18 ; 
            RECT 3.03 12.04 8.55 12.68 ; 
            RECT 3.03 12.82 8.55 13.46 ; 
            RECT 3.07 12.04 3.39 12.68 ; 
            RECT 5.63 12.82 5.95 13.46 ; 
            RECT 8.19 12.04 8.51 12.68 ; 
            RECT 3.71 12.82 4.03 13.46 ; 
            RECT 4.99 12.82 5.31 13.46 ; 
            RECT 6.27 12.82 6.59 13.46 ; 
            RECT 7.55 12.82 7.87 13.46 ; 
    END 
END pmirror 
END LIBRARY 

