# pcascode_pair.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO pcascode_pair
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 12.2 BY 18.28 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.375 16.88 7.825 17.52 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.375 15.32 7.825 15.96 ; 
        END 
    END DB 
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.375 16.1 7.825 16.74 ; 
        END 
    END G 
    PIN SA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.96 9.21 8.24 9.85 ; 
        END 
    END SA 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.96 9.99 8.24 10.63 ; 
        END 
    END SB 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 12.02 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.59 3.53 3.415 7.6 ; 
            RECT 8.785 3.53 11.61 7.6 ; 
            RECT 0.59 10.68 3.415 14.75 ; 
            RECT 8.785 10.68 11.61 14.75 ; 
            RECT 3.245 3.53 3.415 7.6 ; 
            RECT 4.075 3.53 4.245 7.6 ; 
            RECT 4.905 3.53 5.075 7.6 ; 
            RECT 5.735 3.53 5.905 7.6 ; 
            RECT 6.295 3.53 6.465 7.6 ; 
            RECT 7.125 3.53 7.295 7.6 ; 
            RECT 7.955 3.53 8.125 7.6 ; 
            RECT 8.785 3.53 8.955 7.6 ; 
            RECT 3.58 3.16 3.91 3.33 ; 
            RECT 3.245 3.16 3.415 7.6 ; 
            RECT 3.245 3.16 3.91 3.33 ; 
            RECT 4.41 3.16 4.74 3.33 ; 
            RECT 5.24 3.16 5.57 3.33 ; 
            RECT 6.63 3.16 6.96 3.33 ; 
            RECT 7.46 3.16 7.79 3.33 ; 
            RECT 8.29 3.16 8.62 3.33 ; 
            RECT 8.785 3.16 8.955 7.6 ; 
            RECT 8.29 3.16 8.955 3.33 ; 
            RECT 3.245 10.68 3.415 14.75 ; 
            RECT 4.075 10.68 4.245 14.75 ; 
            RECT 4.905 10.68 5.075 14.75 ; 
            RECT 5.735 10.68 5.905 14.75 ; 
            RECT 6.295 10.68 6.465 14.75 ; 
            RECT 7.125 10.68 7.295 14.75 ; 
            RECT 7.955 10.68 8.125 14.75 ; 
            RECT 8.785 10.68 8.955 14.75 ; 
            RECT 3.58 14.95 3.91 15.12 ; 
            RECT 3.245 10.68 3.415 15.12 ; 
            RECT 3.245 14.95 3.91 15.12 ; 
            RECT 4.41 14.95 4.74 15.12 ; 
            RECT 5.24 14.95 5.57 15.12 ; 
            RECT 6.63 14.95 6.96 15.12 ; 
            RECT 7.46 14.95 7.79 15.12 ; 
            RECT 8.29 14.95 8.62 15.12 ; 
            RECT 8.785 10.68 8.955 15.12 ; 
            RECT 8.29 14.95 8.955 15.12 ; 
            RECT 0.18 0.18 12.02 0.59 ; 
            RECT 0.18 17.69 12.02 18.1 ; 
            RECT 0.18 0.59 0.59 17.69 ; 
            RECT 11.61 0.59 12.02 17.69 ; 
        LAYER met1 ;
            RECT 2.6 2.32 2.92 17.52 ; 
            RECT 2.6 2.32 2.92 2.96 ; 
            RECT 2.6 16.88 2.92 17.52 ; 
            RECT 9.28 2.32 9.6 17.52 ; 
            RECT 9.28 2.32 9.6 2.96 ; 
            RECT 9.28 16.88 9.6 17.52 ; 
            RECT 2.14 1.54 2.46 16.74 ; 
            RECT 2.14 1.54 2.46 2.18 ; 
            RECT 2.14 16.1 2.46 16.74 ; 
            RECT 9.74 1.54 10.06 16.74 ; 
            RECT 9.74 1.54 10.06 2.18 ; 
            RECT 9.74 16.1 10.06 16.74 ; 
            RECT 1.68 0.76 2 15.96 ; 
            RECT 1.68 0.76 2 1.4 ; 
            RECT 1.68 15.32 2 15.96 ; 
            RECT 10.2 0.76 10.52 15.96 ; 
            RECT 10.2 0.76 10.52 1.4 ; 
            RECT 10.2 15.32 10.52 15.96 ; 
            RECT 1.22 7.65 1.54 9.85 ; 
            RECT 1.22 7.65 1.54 8.29 ; 
            RECT 1.22 9.21 1.54 9.85 ; 
            RECT 10.66 7.65 10.98 9.85 ; 
            RECT 10.66 7.65 10.98 8.29 ; 
            RECT 10.66 9.21 10.98 9.85 ; 
            RECT 0.76 8.43 1.08 10.63 ; 
            RECT 0.76 8.43 1.08 9.07 ; 
            RECT 0.76 9.99 1.08 10.63 ; 
            RECT 11.12 8.43 11.44 10.63 ; 
            RECT 11.12 8.43 11.44 9.07 ; 
            RECT 11.12 9.99 11.44 10.63 ; 
            RECT 0.18 0.18 12.02 0.59 ; 
            RECT 4.045 3.62 4.275 7.51 ; 
            RECT 4.875 3.62 5.105 7.51 ; 
            RECT 5.705 3.62 5.935 7.51 ; 
            RECT 6.265 3.62 6.495 7.51 ; 
            RECT 7.095 3.62 7.325 7.51 ; 
            RECT 7.925 3.62 8.155 7.51 ; 
            RECT 4.46 3.1 4.69 3.39 ; 
            RECT 5.29 3.1 5.52 3.39 ; 
            RECT 6.68 3.1 6.91 3.39 ; 
            RECT 7.51 3.1 7.74 3.39 ; 
            RECT 4.045 3.62 4.275 8.29 ; 
            RECT 4 7.65 4.32 8.29 ; 
            RECT 5.705 3.62 5.935 8.29 ; 
            RECT 5.66 7.65 5.98 8.29 ; 
            RECT 6.265 3.62 6.495 9.07 ; 
            RECT 6.22 8.43 6.54 9.07 ; 
            RECT 7.925 3.62 8.155 9.07 ; 
            RECT 7.88 8.43 8.2 9.07 ; 
            RECT 4.875 2.32 5.105 7.51 ; 
            RECT 4.83 2.32 5.15 2.96 ; 
            RECT 7.095 0.76 7.325 7.51 ; 
            RECT 7.05 0.76 7.37 1.4 ; 
            RECT 4.46 1.54 4.69 3.39 ; 
            RECT 4.415 1.54 4.735 2.18 ; 
            RECT 5.29 1.54 5.52 3.39 ; 
            RECT 5.245 1.54 5.565 2.18 ; 
            RECT 6.68 1.54 6.91 3.39 ; 
            RECT 6.635 1.54 6.955 2.18 ; 
            RECT 7.51 1.54 7.74 3.39 ; 
            RECT 7.465 1.54 7.785 2.18 ; 
            RECT 4.045 10.77 4.275 14.66 ; 
            RECT 4.875 10.77 5.105 14.66 ; 
            RECT 5.705 10.77 5.935 14.66 ; 
            RECT 6.265 10.77 6.495 14.66 ; 
            RECT 7.095 10.77 7.325 14.66 ; 
            RECT 7.925 10.77 8.155 14.66 ; 
            RECT 4.46 14.89 4.69 15.18 ; 
            RECT 5.29 14.89 5.52 15.18 ; 
            RECT 6.68 14.89 6.91 15.18 ; 
            RECT 7.51 14.89 7.74 15.18 ; 
            RECT 4.045 9.99 4.275 14.66 ; 
            RECT 4 9.99 4.32 10.63 ; 
            RECT 5.705 9.99 5.935 14.66 ; 
            RECT 5.66 9.99 5.98 10.63 ; 
            RECT 6.265 9.21 6.495 14.66 ; 
            RECT 6.22 9.21 6.54 9.85 ; 
            RECT 7.925 9.21 8.155 14.66 ; 
            RECT 7.88 9.21 8.2 9.85 ; 
            RECT 4.875 10.77 5.105 15.96 ; 
            RECT 4.83 15.32 5.15 15.96 ; 
            RECT 7.095 10.77 7.325 17.52 ; 
            RECT 7.05 16.88 7.37 17.52 ; 
            RECT 4.46 14.89 4.69 16.74 ; 
            RECT 4.415 16.1 4.735 16.74 ; 
            RECT 5.29 14.89 5.52 16.74 ; 
            RECT 5.245 16.1 5.565 16.74 ; 
            RECT 6.68 14.89 6.91 16.74 ; 
            RECT 6.635 16.1 6.955 16.74 ; 
            RECT 7.51 14.89 7.74 16.74 ; 
            RECT 7.465 16.1 7.785 16.74 ; 
            RECT 0.18 0.18 12.02 0.59 ; 
            RECT 0.18 17.69 12.02 18.1 ; 
            RECT 0.18 0.59 0.59 17.69 ; 
            RECT 11.61 0.59 12.02 17.69 ; 
        LAYER met2 ;
            RECT 2.6 2.32 7.825 2.96 ; 
            RECT 2.6 2.32 2.92 2.96 ; 
            RECT 2.6 16.88 7.825 17.52 ; 
            RECT 2.6 16.88 2.92 17.52 ; 
            RECT 4.375 2.32 9.6 2.96 ; 
            RECT 9.28 2.32 9.6 2.96 ; 
            RECT 4.375 16.88 9.6 17.52 ; 
            RECT 9.28 16.88 9.6 17.52 ; 
            RECT 2.14 1.54 7.825 2.18 ; 
            RECT 2.14 1.54 2.46 2.18 ; 
            RECT 2.14 16.1 7.825 16.74 ; 
            RECT 2.14 16.1 2.46 16.74 ; 
            RECT 4.375 1.54 10.06 2.18 ; 
            RECT 9.74 1.54 10.06 2.18 ; 
            RECT 4.375 16.1 10.06 16.74 ; 
            RECT 9.74 16.1 10.06 16.74 ; 
            RECT 1.68 0.76 7.825 1.4 ; 
            RECT 1.68 0.76 2 1.4 ; 
            RECT 1.68 15.32 7.825 15.96 ; 
            RECT 1.68 15.32 2 15.96 ; 
            RECT 4.375 0.76 10.52 1.4 ; 
            RECT 10.2 0.76 10.52 1.4 ; 
            RECT 4.375 15.32 10.52 15.96 ; 
            RECT 10.2 15.32 10.52 15.96 ; 
            RECT 1.22 7.65 8.24 8.29 ; 
            RECT 1.22 7.65 1.54 8.29 ; 
            RECT 1.22 9.21 8.24 9.85 ; 
            RECT 1.22 9.21 1.54 9.85 ; 
            RECT 3.96 7.65 10.98 8.29 ; 
            RECT 10.66 7.65 10.98 8.29 ; 
            RECT 3.96 9.21 10.98 9.85 ; 
            RECT 10.66 9.21 10.98 9.85 ; 
            RECT 0.76 8.43 8.24 9.07 ; 
            RECT 0.76 8.43 1.08 9.07 ; 
            RECT 0.76 9.99 8.24 10.63 ; 
            RECT 0.76 9.99 1.08 10.63 ; 
            RECT 3.96 8.43 11.44 9.07 ; 
            RECT 11.12 8.43 11.44 9.07 ; 
            RECT 3.96 9.99 11.44 10.63 ; 
            RECT 11.12 9.99 11.44 10.63 ; 
            RECT 4.375 16.88 7.825 17.52 ; 
            RECT 4.375 15.32 7.825 15.96 ; 
            RECT 4.375 16.1 7.825 16.74 ; 
            RECT 3.96 9.21 8.24 9.85 ; 
            RECT 3.96 9.99 8.24 10.63 ; 
            RECT 3.96 7.65 8.24 8.29 ; 
            RECT 3.96 8.43 8.24 9.07 ; 
            RECT 4 7.65 4.32 8.29 ; 
            RECT 5.66 7.65 5.98 8.29 ; 
            RECT 6.22 8.43 6.54 9.07 ; 
            RECT 7.88 8.43 8.2 9.07 ; 
            RECT 4.375 2.32 7.825 2.96 ; 
            RECT 4.375 1.54 7.825 2.18 ; 
            RECT 4.375 0.76 7.825 1.4 ; 
            RECT 4.83 2.32 5.15 2.96 ; 
            RECT 7.05 0.76 7.37 1.4 ; 
            RECT 4.415 1.54 4.735 2.18 ; 
            RECT 5.245 1.54 5.565 2.18 ; 
            RECT 6.635 1.54 6.955 2.18 ; 
            RECT 7.465 1.54 7.785 2.18 ; 
            RECT 3.96 9.99 8.24 10.63 ; 
            RECT 3.96 9.21 8.24 9.85 ; 
            RECT 4 9.99 4.32 10.63 ; 
            RECT 5.66 9.99 5.98 10.63 ; 
            RECT 6.22 9.21 6.54 9.85 ; 
            RECT 7.88 9.21 8.2 9.85 ; 
            RECT 4.375 15.32 7.825 15.96 ; 
            RECT 4.375 16.1 7.825 16.74 ; 
            RECT 4.375 16.88 7.825 17.52 ; 
            RECT 4.83 15.32 5.15 15.96 ; 
            RECT 7.05 16.88 7.37 17.52 ; 
            RECT 4.415 16.1 4.735 16.74 ; 
            RECT 5.245 16.1 5.565 16.74 ; 
            RECT 6.635 16.1 6.955 16.74 ; 
            RECT 7.465 16.1 7.785 16.74 ; 
    END 
END pcascode_pair 
END LIBRARY 

