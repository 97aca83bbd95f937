# ncascode_pair.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO ncascode_pair
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 12.09 BY 14.28 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.32 12.935 7.77 13.575 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.32 11.375 7.77 12.015 ; 
        END 
    END DB 
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.32 12.155 7.77 12.795 ; 
        END 
    END G 
    PIN SA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.905 7.21 8.185 7.85 ; 
        END 
    END SA 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.905 7.99 8.185 8.63 ; 
        END 
    END SB 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 11.965 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.535 3.45 3.36 5.48 ; 
            RECT 8.73 3.45 11.555 5.48 ; 
            RECT 0.535 8.8 3.36 10.83 ; 
            RECT 8.73 8.8 11.555 10.83 ; 
            RECT 3.19 3.45 3.36 5.48 ; 
            RECT 4.02 3.45 4.19 5.48 ; 
            RECT 4.85 3.45 5.02 5.48 ; 
            RECT 5.68 3.45 5.85 5.48 ; 
            RECT 6.24 3.45 6.41 5.48 ; 
            RECT 7.07 3.45 7.24 5.48 ; 
            RECT 7.9 3.45 8.07 5.48 ; 
            RECT 8.73 3.45 8.9 5.48 ; 
            RECT 3.525 3.105 3.855 3.275 ; 
            RECT 3.19 3.105 3.36 5.48 ; 
            RECT 3.19 3.105 3.855 3.275 ; 
            RECT 4.355 3.105 4.685 3.275 ; 
            RECT 5.185 3.105 5.515 3.275 ; 
            RECT 6.575 3.105 6.905 3.275 ; 
            RECT 7.405 3.105 7.735 3.275 ; 
            RECT 8.235 3.105 8.565 3.275 ; 
            RECT 8.73 3.105 8.9 5.48 ; 
            RECT 8.235 3.105 8.9 3.275 ; 
            RECT 3.19 8.8 3.36 10.83 ; 
            RECT 4.02 8.8 4.19 10.83 ; 
            RECT 4.85 8.8 5.02 10.83 ; 
            RECT 5.68 8.8 5.85 10.83 ; 
            RECT 6.24 8.8 6.41 10.83 ; 
            RECT 7.07 8.8 7.24 10.83 ; 
            RECT 7.9 8.8 8.07 10.83 ; 
            RECT 8.73 8.8 8.9 10.83 ; 
            RECT 3.525 11.005 3.855 11.175 ; 
            RECT 3.19 8.8 3.36 11.175 ; 
            RECT 3.19 11.005 3.855 11.175 ; 
            RECT 4.355 11.005 4.685 11.175 ; 
            RECT 5.185 11.005 5.515 11.175 ; 
            RECT 6.575 11.005 6.905 11.175 ; 
            RECT 7.405 11.005 7.735 11.175 ; 
            RECT 8.235 11.005 8.565 11.175 ; 
            RECT 8.73 8.8 8.9 11.175 ; 
            RECT 8.235 11.005 8.9 11.175 ; 
            RECT 0.125 0.125 11.965 0.535 ; 
            RECT 0.125 13.745 11.965 14.155 ; 
            RECT 0.125 0.535 0.535 13.745 ; 
            RECT 11.555 0.535 11.965 13.745 ; 
        LAYER met1 ;
            RECT 2.545 2.265 2.865 13.575 ; 
            RECT 2.545 2.265 2.865 2.905 ; 
            RECT 2.545 12.935 2.865 13.575 ; 
            RECT 9.225 2.265 9.545 13.575 ; 
            RECT 9.225 2.265 9.545 2.905 ; 
            RECT 9.225 12.935 9.545 13.575 ; 
            RECT 2.085 1.485 2.405 12.795 ; 
            RECT 2.085 1.485 2.405 2.125 ; 
            RECT 2.085 12.155 2.405 12.795 ; 
            RECT 9.685 1.485 10.005 12.795 ; 
            RECT 9.685 1.485 10.005 2.125 ; 
            RECT 9.685 12.155 10.005 12.795 ; 
            RECT 1.625 0.705 1.945 12.015 ; 
            RECT 1.625 0.705 1.945 1.345 ; 
            RECT 1.625 11.375 1.945 12.015 ; 
            RECT 10.145 0.705 10.465 12.015 ; 
            RECT 10.145 0.705 10.465 1.345 ; 
            RECT 10.145 11.375 10.465 12.015 ; 
            RECT 1.165 5.65 1.485 7.85 ; 
            RECT 1.165 5.65 1.485 6.29 ; 
            RECT 1.165 7.21 1.485 7.85 ; 
            RECT 10.605 5.65 10.925 7.85 ; 
            RECT 10.605 5.65 10.925 6.29 ; 
            RECT 10.605 7.21 10.925 7.85 ; 
            RECT 0.705 6.43 1.025 8.63 ; 
            RECT 0.705 6.43 1.025 7.07 ; 
            RECT 0.705 7.99 1.025 8.63 ; 
            RECT 11.065 6.43 11.385 8.63 ; 
            RECT 11.065 6.43 11.385 7.07 ; 
            RECT 11.065 7.99 11.385 8.63 ; 
            RECT 0.125 0.125 11.965 0.535 ; 
            RECT 3.99 3.42 4.22 5.51 ; 
            RECT 4.82 3.42 5.05 5.51 ; 
            RECT 5.65 3.42 5.88 5.51 ; 
            RECT 6.21 3.42 6.44 5.51 ; 
            RECT 7.04 3.42 7.27 5.51 ; 
            RECT 7.87 3.42 8.1 5.51 ; 
            RECT 4.405 3.045 4.635 3.335 ; 
            RECT 5.235 3.045 5.465 3.335 ; 
            RECT 6.625 3.045 6.855 3.335 ; 
            RECT 7.455 3.045 7.685 3.335 ; 
            RECT 3.99 3.42 4.22 6.29 ; 
            RECT 3.945 5.65 4.265 6.29 ; 
            RECT 5.65 3.42 5.88 6.29 ; 
            RECT 5.605 5.65 5.925 6.29 ; 
            RECT 6.21 3.42 6.44 7.07 ; 
            RECT 6.165 6.43 6.485 7.07 ; 
            RECT 7.87 3.42 8.1 7.07 ; 
            RECT 7.825 6.43 8.145 7.07 ; 
            RECT 4.82 2.265 5.05 5.51 ; 
            RECT 4.775 2.265 5.095 2.905 ; 
            RECT 7.04 0.705 7.27 5.51 ; 
            RECT 6.995 0.705 7.315 1.345 ; 
            RECT 4.405 1.485 4.635 3.335 ; 
            RECT 4.36 1.485 4.68 2.125 ; 
            RECT 5.235 1.485 5.465 3.335 ; 
            RECT 5.19 1.485 5.51 2.125 ; 
            RECT 6.625 1.485 6.855 3.335 ; 
            RECT 6.58 1.485 6.9 2.125 ; 
            RECT 7.455 1.485 7.685 3.335 ; 
            RECT 7.41 1.485 7.73 2.125 ; 
            RECT 3.99 8.77 4.22 10.86 ; 
            RECT 4.82 8.77 5.05 10.86 ; 
            RECT 5.65 8.77 5.88 10.86 ; 
            RECT 6.21 8.77 6.44 10.86 ; 
            RECT 7.04 8.77 7.27 10.86 ; 
            RECT 7.87 8.77 8.1 10.86 ; 
            RECT 4.405 10.945 4.635 11.235 ; 
            RECT 5.235 10.945 5.465 11.235 ; 
            RECT 6.625 10.945 6.855 11.235 ; 
            RECT 7.455 10.945 7.685 11.235 ; 
            RECT 3.99 7.99 4.22 10.86 ; 
            RECT 3.945 7.99 4.265 8.63 ; 
            RECT 5.65 7.99 5.88 10.86 ; 
            RECT 5.605 7.99 5.925 8.63 ; 
            RECT 6.21 7.21 6.44 10.86 ; 
            RECT 6.165 7.21 6.485 7.85 ; 
            RECT 7.87 7.21 8.1 10.86 ; 
            RECT 7.825 7.21 8.145 7.85 ; 
            RECT 4.82 8.77 5.05 12.015 ; 
            RECT 4.775 11.375 5.095 12.015 ; 
            RECT 7.04 8.77 7.27 13.575 ; 
            RECT 6.995 12.935 7.315 13.575 ; 
            RECT 4.405 10.945 4.635 12.795 ; 
            RECT 4.36 12.155 4.68 12.795 ; 
            RECT 5.235 10.945 5.465 12.795 ; 
            RECT 5.19 12.155 5.51 12.795 ; 
            RECT 6.625 10.945 6.855 12.795 ; 
            RECT 6.58 12.155 6.9 12.795 ; 
            RECT 7.455 10.945 7.685 12.795 ; 
            RECT 7.41 12.155 7.73 12.795 ; 
            RECT 0.125 0.125 11.965 0.535 ; 
            RECT 0.125 13.745 11.965 14.155 ; 
            RECT 0.125 0.535 0.535 13.745 ; 
            RECT 11.555 0.535 11.965 13.745 ; 
        LAYER met2 ;
            RECT 2.545 2.265 7.77 2.905 ; 
            RECT 2.545 2.265 2.865 2.905 ; 
            RECT 2.545 12.935 7.77 13.575 ; 
            RECT 2.545 12.935 2.865 13.575 ; 
            RECT 4.32 2.265 9.545 2.905 ; 
            RECT 9.225 2.265 9.545 2.905 ; 
            RECT 4.32 12.935 9.545 13.575 ; 
            RECT 9.225 12.935 9.545 13.575 ; 
            RECT 2.085 1.485 7.77 2.125 ; 
            RECT 2.085 1.485 2.405 2.125 ; 
            RECT 2.085 12.155 7.77 12.795 ; 
            RECT 2.085 12.155 2.405 12.795 ; 
            RECT 4.32 1.485 10.005 2.125 ; 
            RECT 9.685 1.485 10.005 2.125 ; 
            RECT 4.32 12.155 10.005 12.795 ; 
            RECT 9.685 12.155 10.005 12.795 ; 
            RECT 1.625 0.705 7.77 1.345 ; 
            RECT 1.625 0.705 1.945 1.345 ; 
            RECT 1.625 11.375 7.77 12.015 ; 
            RECT 1.625 11.375 1.945 12.015 ; 
            RECT 4.32 0.705 10.465 1.345 ; 
            RECT 10.145 0.705 10.465 1.345 ; 
            RECT 4.32 11.375 10.465 12.015 ; 
            RECT 10.145 11.375 10.465 12.015 ; 
            RECT 1.165 5.65 8.185 6.29 ; 
            RECT 1.165 5.65 1.485 6.29 ; 
            RECT 1.165 7.21 8.185 7.85 ; 
            RECT 1.165 7.21 1.485 7.85 ; 
            RECT 3.905 5.65 10.925 6.29 ; 
            RECT 10.605 5.65 10.925 6.29 ; 
            RECT 3.905 7.21 10.925 7.85 ; 
            RECT 10.605 7.21 10.925 7.85 ; 
            RECT 0.705 6.43 8.185 7.07 ; 
            RECT 0.705 6.43 1.025 7.07 ; 
            RECT 0.705 7.99 8.185 8.63 ; 
            RECT 0.705 7.99 1.025 8.63 ; 
            RECT 3.905 6.43 11.385 7.07 ; 
            RECT 11.065 6.43 11.385 7.07 ; 
            RECT 3.905 7.99 11.385 8.63 ; 
            RECT 11.065 7.99 11.385 8.63 ; 
            RECT 4.32 12.935 7.77 13.575 ; 
            RECT 4.32 11.375 7.77 12.015 ; 
            RECT 4.32 12.155 7.77 12.795 ; 
            RECT 3.905 7.21 8.185 7.85 ; 
            RECT 3.905 7.99 8.185 8.63 ; 
            RECT 3.905 5.65 8.185 6.29 ; 
            RECT 3.905 6.43 8.185 7.07 ; 
            RECT 3.945 5.65 4.265 6.29 ; 
            RECT 5.605 5.65 5.925 6.29 ; 
            RECT 6.165 6.43 6.485 7.07 ; 
            RECT 7.825 6.43 8.145 7.07 ; 
            RECT 4.32 2.265 7.77 2.905 ; 
            RECT 4.32 1.485 7.77 2.125 ; 
            RECT 4.32 0.705 7.77 1.345 ; 
            RECT 4.775 2.265 5.095 2.905 ; 
            RECT 6.995 0.705 7.315 1.345 ; 
            RECT 4.36 1.485 4.68 2.125 ; 
            RECT 5.19 1.485 5.51 2.125 ; 
            RECT 6.58 1.485 6.9 2.125 ; 
            RECT 7.41 1.485 7.73 2.125 ; 
            RECT 3.905 7.99 8.185 8.63 ; 
            RECT 3.905 7.21 8.185 7.85 ; 
            RECT 3.945 7.99 4.265 8.63 ; 
            RECT 5.605 7.99 5.925 8.63 ; 
            RECT 6.165 7.21 6.485 7.85 ; 
            RECT 7.825 7.21 8.145 7.85 ; 
            RECT 4.32 11.375 7.77 12.015 ; 
            RECT 4.32 12.155 7.77 12.795 ; 
            RECT 4.32 12.935 7.77 13.575 ; 
            RECT 4.775 11.375 5.095 12.015 ; 
            RECT 6.995 12.935 7.315 13.575 ; 
            RECT 4.36 12.155 4.68 12.795 ; 
            RECT 5.19 12.155 5.51 12.795 ; 
            RECT 6.58 12.155 6.9 12.795 ; 
            RECT 7.41 12.155 7.73 12.795 ; 
    END 
END ncascode_pair 
END LIBRARY 

