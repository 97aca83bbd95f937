# pmos_common_centroid.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO pmos_common_centroid
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.42 BY 13.54 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.95 11.36 9.47 12 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.95 9.8 9.47 10.44 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.95 12.14 9.47 12.78 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.95 10.58 9.47 11.22 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.315 6.53 8.105 7.01 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 13.24 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.59 4.33 2.955 6.36 ; 
            RECT 10.465 4.33 12.83 6.36 ; 
            RECT 0.59 7.18 2.955 9.21 ; 
            RECT 10.465 7.18 12.83 9.21 ; 
            RECT 2.785 4.33 2.955 6.36 ; 
            RECT 4.065 4.33 4.235 6.36 ; 
            RECT 5.345 4.33 5.515 6.36 ; 
            RECT 6.625 4.33 6.795 6.36 ; 
            RECT 7.905 4.33 8.075 6.36 ; 
            RECT 9.185 4.33 9.355 6.36 ; 
            RECT 10.465 4.33 10.635 6.36 ; 
            RECT 3.175 3.94 3.845 4.11 ; 
            RECT 2.785 3.94 2.955 6.36 ; 
            RECT 2.785 3.94 3.845 4.11 ; 
            RECT 4.455 3.94 5.125 4.11 ; 
            RECT 5.735 3.94 6.405 4.11 ; 
            RECT 7.015 3.94 7.685 4.11 ; 
            RECT 8.295 3.94 8.965 4.11 ; 
            RECT 9.575 3.94 10.245 4.11 ; 
            RECT 10.465 3.94 10.635 6.36 ; 
            RECT 9.575 3.94 10.635 4.11 ; 
            RECT 2.785 7.18 2.955 9.21 ; 
            RECT 4.065 7.18 4.235 9.21 ; 
            RECT 5.345 7.18 5.515 9.21 ; 
            RECT 6.625 7.18 6.795 9.21 ; 
            RECT 7.905 7.18 8.075 9.21 ; 
            RECT 9.185 7.18 9.355 9.21 ; 
            RECT 10.465 7.18 10.635 9.21 ; 
            RECT 3.175 9.43 3.845 9.6 ; 
            RECT 2.785 7.18 2.955 9.6 ; 
            RECT 2.785 9.43 3.845 9.6 ; 
            RECT 4.455 9.43 5.125 9.6 ; 
            RECT 5.735 9.43 6.405 9.6 ; 
            RECT 7.015 9.43 7.685 9.6 ; 
            RECT 8.295 9.43 8.965 9.6 ; 
            RECT 9.575 9.43 10.245 9.6 ; 
            RECT 10.465 7.18 10.635 9.6 ; 
            RECT 9.575 9.43 10.635 9.6 ; 
            RECT 0.18 0.18 13.24 0.59 ; 
            RECT 0.18 12.95 13.24 13.36 ; 
            RECT 0.18 0.59 0.59 12.95 ; 
            RECT 12.83 0.59 13.24 12.95 ; 
        LAYER met1 ;
            RECT 2.14 3.1 2.46 12 ; 
            RECT 2.14 3.1 2.46 3.74 ; 
            RECT 2.14 11.36 2.46 12 ; 
            RECT 10.96 3.1 11.28 12 ; 
            RECT 10.96 3.1 11.28 3.74 ; 
            RECT 10.96 11.36 11.28 12 ; 
            RECT 1.68 2.32 2 12.78 ; 
            RECT 1.68 2.32 2 2.96 ; 
            RECT 1.68 12.14 2 12.78 ; 
            RECT 11.42 2.32 11.74 12.78 ; 
            RECT 11.42 2.32 11.74 2.96 ; 
            RECT 11.42 12.14 11.74 12.78 ; 
            RECT 1.22 1.54 1.54 10.44 ; 
            RECT 1.22 1.54 1.54 2.18 ; 
            RECT 1.22 9.8 1.54 10.44 ; 
            RECT 11.88 1.54 12.2 10.44 ; 
            RECT 11.88 1.54 12.2 2.18 ; 
            RECT 11.88 9.8 12.2 10.44 ; 
            RECT 0.76 0.76 1.08 11.22 ; 
            RECT 0.76 0.76 1.08 1.4 ; 
            RECT 0.76 10.58 1.08 11.22 ; 
            RECT 12.34 0.76 12.66 11.22 ; 
            RECT 12.34 0.76 12.66 1.4 ; 
            RECT 12.34 10.58 12.66 11.22 ; 
            RECT 5.315 6.53 8.105 7.01 ; 
            RECT 0.18 0.18 13.24 0.59 ; 
            RECT 4.035 4.3 4.265 6.39 ; 
            RECT 5.315 4.3 5.545 6.39 ; 
            RECT 6.595 4.3 6.825 6.39 ; 
            RECT 7.875 4.3 8.105 6.39 ; 
            RECT 9.155 4.3 9.385 6.39 ; 
            RECT 4.495 3.88 5.085 4.17 ; 
            RECT 5.775 3.88 6.365 4.17 ; 
            RECT 7.055 3.88 7.645 4.17 ; 
            RECT 8.335 3.88 8.925 4.17 ; 
            RECT 5.315 4.3 5.545 7.01 ; 
            RECT 7.875 4.3 8.105 7.01 ; 
            RECT 5.315 6.53 8.105 7.01 ; 
            RECT 4.035 3.1 4.265 6.39 ; 
            RECT 3.99 3.1 4.31 3.74 ; 
            RECT 6.595 1.54 6.825 6.39 ; 
            RECT 6.55 1.54 6.87 2.18 ; 
            RECT 9.155 3.1 9.385 6.39 ; 
            RECT 9.11 3.1 9.43 3.74 ; 
            RECT 4.495 2.32 5.085 4.17 ; 
            RECT 4.63 2.32 4.95 2.96 ; 
            RECT 5.775 0.76 6.365 4.17 ; 
            RECT 5.91 0.76 6.23 1.4 ; 
            RECT 7.055 0.76 7.645 4.17 ; 
            RECT 7.19 0.76 7.51 1.4 ; 
            RECT 8.335 2.32 8.925 4.17 ; 
            RECT 8.47 2.32 8.79 2.96 ; 
            RECT 4.035 7.15 4.265 9.24 ; 
            RECT 5.315 7.15 5.545 9.24 ; 
            RECT 6.595 7.15 6.825 9.24 ; 
            RECT 7.875 7.15 8.105 9.24 ; 
            RECT 9.155 7.15 9.385 9.24 ; 
            RECT 4.495 9.37 5.085 9.66 ; 
            RECT 5.775 9.37 6.365 9.66 ; 
            RECT 7.055 9.37 7.645 9.66 ; 
            RECT 8.335 9.37 8.925 9.66 ; 
            RECT 5.315 6.53 5.545 9.24 ; 
            RECT 7.875 6.53 8.105 9.24 ; 
            RECT 5.315 6.53 8.105 7.01 ; 
            RECT 4.035 7.15 4.265 10.44 ; 
            RECT 3.99 9.8 4.31 10.44 ; 
            RECT 6.595 7.15 6.825 12 ; 
            RECT 6.55 11.36 6.87 12 ; 
            RECT 9.155 7.15 9.385 10.44 ; 
            RECT 9.11 9.8 9.43 10.44 ; 
            RECT 4.495 9.37 5.085 11.22 ; 
            RECT 4.63 10.58 4.95 11.22 ; 
            RECT 5.775 9.37 6.365 12.78 ; 
            RECT 5.91 12.14 6.23 12.78 ; 
            RECT 7.055 9.37 7.645 12.78 ; 
            RECT 7.19 12.14 7.51 12.78 ; 
            RECT 8.335 9.37 8.925 11.22 ; 
            RECT 8.47 10.58 8.79 11.22 ; 
            RECT 0.18 0.18 13.24 0.59 ; 
            RECT 0.18 12.95 13.24 13.36 ; 
            RECT 0.18 0.59 0.59 12.95 ; 
            RECT 12.83 0.59 13.24 12.95 ; 
        LAYER met2 ;
            RECT 2.14 3.1 9.47 3.74 ; 
            RECT 2.14 3.1 2.46 3.74 ; 
            RECT 2.14 11.36 9.47 12 ; 
            RECT 2.14 11.36 2.46 12 ; 
            RECT 3.95 3.1 11.28 3.74 ; 
            RECT 10.96 3.1 11.28 3.74 ; 
            RECT 3.95 11.36 11.28 12 ; 
            RECT 10.96 11.36 11.28 12 ; 
            RECT 1.68 2.32 9.47 2.96 ; 
            RECT 1.68 2.32 2 2.96 ; 
            RECT 1.68 12.14 9.47 12.78 ; 
            RECT 1.68 12.14 2 12.78 ; 
            RECT 3.95 2.32 11.74 2.96 ; 
            RECT 11.42 2.32 11.74 2.96 ; 
            RECT 3.95 12.14 11.74 12.78 ; 
            RECT 11.42 12.14 11.74 12.78 ; 
            RECT 1.22 1.54 9.47 2.18 ; 
            RECT 1.22 1.54 1.54 2.18 ; 
            RECT 1.22 9.8 9.47 10.44 ; 
            RECT 1.22 9.8 1.54 10.44 ; 
            RECT 3.95 1.54 12.2 2.18 ; 
            RECT 11.88 1.54 12.2 2.18 ; 
            RECT 3.95 9.8 12.2 10.44 ; 
            RECT 11.88 9.8 12.2 10.44 ; 
            RECT 0.76 0.76 9.47 1.4 ; 
            RECT 0.76 0.76 1.08 1.4 ; 
            RECT 0.76 10.58 9.47 11.22 ; 
            RECT 0.76 10.58 1.08 11.22 ; 
            RECT 3.95 0.76 12.66 1.4 ; 
            RECT 12.34 0.76 12.66 1.4 ; 
            RECT 3.95 10.58 12.66 11.22 ; 
            RECT 12.34 10.58 12.66 11.22 ; 
            RECT 3.95 11.36 9.47 12 ; 
            RECT 3.95 9.8 9.47 10.44 ; 
            RECT 3.95 12.14 9.47 12.78 ; 
            RECT 3.95 10.58 9.47 11.22 ; 
            RECT 3.95 3.1 9.47 3.74 ; 
            RECT 3.95 2.32 9.47 2.96 ; 
            RECT 3.95 1.54 9.47 2.18 ; 
            RECT 3.95 0.76 9.47 1.4 ; 
            RECT 3.99 3.1 4.31 3.74 ; 
            RECT 6.55 1.54 6.87 2.18 ; 
            RECT 9.11 3.1 9.43 3.74 ; 
            RECT 4.63 2.32 4.95 2.96 ; 
            RECT 5.91 0.76 6.23 1.4 ; 
            RECT 7.19 0.76 7.51 1.4 ; 
            RECT 8.47 2.32 8.79 2.96 ; 
            RECT 3.95 9.8 9.47 10.44 ; 
            RECT 3.95 10.58 9.47 11.22 ; 
            RECT 3.95 11.36 9.47 12 ; 
            RECT 3.95 12.14 9.47 12.78 ; 
            RECT 3.99 9.8 4.31 10.44 ; 
            RECT 6.55 11.36 6.87 12 ; 
            RECT 9.11 9.8 9.43 10.44 ; 
            RECT 4.63 10.58 4.95 11.22 ; 
            RECT 5.91 12.14 6.23 12.78 ; 
            RECT 7.19 12.14 7.51 12.78 ; 
            RECT 8.47 10.58 8.79 11.22 ; 
    END 
END pmos_common_centroid 
END LIBRARY 

