# mim_array.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO mim_array
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 33.09 BY 39.58 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 5.335 37.875 27.755 38.875 ; 
        END 
    END TOP 
    PIN G1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 12.445 3.505 12.765 3.905 ; 
        END 
    END G1 
    PIN G2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 13.045 2.805 18.245 3.205 ; 
        END 
    END G2 
    PIN G4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.965 2.105 23.725 2.505 ; 
        END 
    END G4 
    PIN G8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 7.565 1.405 24.325 1.805 ; 
        END 
    END G8 
    PIN GT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 19.125 0.705 19.445 1.105 ; 
        END 
    END GT 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 32.965 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 32.965 0.535 ; 
            RECT 0.125 39.045 32.965 39.455 ; 
            RECT 0.125 0.535 0.535 39.045 ; 
            RECT 32.555 0.535 32.965 39.045 ; 
        LAYER met1 ;
            RECT 12.445 3.505 12.765 3.905 ; 
            RECT 13.045 2.805 18.245 3.205 ; 
            RECT 6.965 2.105 23.725 2.505 ; 
            RECT 7.565 1.405 24.325 1.805 ; 
            RECT 19.125 0.705 19.445 1.105 ; 
            RECT 0.125 0.125 32.965 0.535 ; 
            RECT 12.445 3.505 12.765 3.905 ; 
            RECT 13.045 2.805 18.245 3.205 ; 
            RECT 6.965 2.105 23.725 2.505 ; 
            RECT 7.565 1.405 24.325 1.805 ; 
            RECT 19.125 0.705 19.445 1.105 ; 
            RECT 0.125 0.125 32.965 0.535 ; 
            RECT 0.125 39.045 32.965 39.455 ; 
            RECT 0.125 0.535 0.535 39.045 ; 
            RECT 32.555 0.535 32.965 39.045 ; 
        LAYER met2 ;
            RECT 0.895 0.125 1.195 39.455 ; 
            RECT 6.375 0.125 6.675 39.455 ; 
            RECT 11.855 0.125 12.155 39.455 ; 
            RECT 17.335 0.125 17.635 39.455 ; 
            RECT 22.815 0.125 23.115 39.455 ; 
            RECT 28.295 0.125 28.595 39.455 ; 
            RECT 12.455 3.505 12.755 21.79 ; 
            RECT 13.055 2.805 13.355 16.045 ; 
            RECT 17.935 2.805 18.235 21.79 ; 
            RECT 6.975 2.105 7.275 27.535 ; 
            RECT 23.415 2.105 23.715 27.535 ; 
            RECT 7.575 1.405 7.875 21.79 ; 
            RECT 13.655 1.405 13.955 27.535 ; 
            RECT 18.535 1.405 18.835 27.535 ; 
            RECT 24.015 1.405 24.315 21.79 ; 
            RECT 19.135 0.705 19.435 16.045 ; 
            RECT 0.895 0.705 1.195 38.875 ; 
            RECT 6.375 0.705 6.675 38.875 ; 
            RECT 11.855 0.705 12.155 38.875 ; 
            RECT 17.335 0.705 17.635 38.875 ; 
            RECT 22.815 0.705 23.115 38.875 ; 
            RECT 28.295 0.705 28.595 38.875 ; 
        LAYER met3 ;
            RECT 0.705 32.93 4.985 37.475 ; 
            RECT 6.185 32.93 10.465 37.475 ; 
            RECT 11.665 32.93 15.945 37.475 ; 
            RECT 17.145 32.93 21.425 37.475 ; 
            RECT 22.625 32.93 26.905 37.475 ; 
            RECT 28.105 32.93 32.385 37.475 ; 
            RECT 0.705 27.185 4.985 31.73 ; 
            RECT 6.185 27.185 10.465 31.73 ; 
            RECT 11.665 27.185 15.945 31.73 ; 
            RECT 17.145 27.185 21.425 31.73 ; 
            RECT 22.625 27.185 26.905 31.73 ; 
            RECT 28.105 27.185 32.385 31.73 ; 
            RECT 0.705 21.44 4.985 25.985 ; 
            RECT 6.185 21.44 10.465 25.985 ; 
            RECT 11.665 21.44 15.945 25.985 ; 
            RECT 17.145 21.44 21.425 25.985 ; 
            RECT 22.625 21.44 26.905 25.985 ; 
            RECT 28.105 21.44 32.385 25.985 ; 
            RECT 0.705 15.695 4.985 20.24 ; 
            RECT 6.185 15.695 10.465 20.24 ; 
            RECT 11.665 15.695 15.945 20.24 ; 
            RECT 17.145 15.695 21.425 20.24 ; 
            RECT 22.625 15.695 26.905 20.24 ; 
            RECT 28.105 15.695 32.385 20.24 ; 
            RECT 0.705 9.95 4.985 14.495 ; 
            RECT 6.185 9.95 10.465 14.495 ; 
            RECT 11.665 9.95 15.945 14.495 ; 
            RECT 17.145 9.95 21.425 14.495 ; 
            RECT 22.625 9.95 26.905 14.495 ; 
            RECT 28.105 9.95 32.385 14.495 ; 
            RECT 0.705 4.205 4.985 8.75 ; 
            RECT 6.185 4.205 10.465 8.75 ; 
            RECT 11.665 4.205 15.945 8.75 ; 
            RECT 17.145 4.205 21.425 8.75 ; 
            RECT 22.625 4.205 26.905 8.75 ; 
            RECT 28.105 4.205 32.385 8.75 ; 
        LAYER met4 ;
            RECT 5.335 37.875 27.755 38.875 ; 
            RECT 0.88 32.93 1.58 34.07 ; 
            RECT 6.36 32.93 7.06 34.07 ; 
            RECT 11.84 32.93 12.54 34.07 ; 
            RECT 17.32 32.93 18.02 34.07 ; 
            RECT 22.8 32.93 23.5 34.07 ; 
            RECT 28.28 32.93 28.98 34.07 ; 
            RECT 0.88 27.185 1.58 28.325 ; 
            RECT 28.28 27.185 28.98 28.325 ; 
            RECT 0.88 21.44 1.58 22.58 ; 
            RECT 28.28 21.44 28.98 22.58 ; 
            RECT 0.88 15.695 1.58 16.835 ; 
            RECT 28.28 15.695 28.98 16.835 ; 
            RECT 0.88 9.95 1.58 11.09 ; 
            RECT 28.28 9.95 28.98 11.09 ; 
            RECT 0.88 4.205 1.58 5.345 ; 
            RECT 6.36 4.205 7.06 5.345 ; 
            RECT 11.84 4.205 12.54 5.345 ; 
            RECT 17.32 4.205 18.02 5.345 ; 
            RECT 22.8 4.205 23.5 5.345 ; 
            RECT 28.28 4.205 28.98 5.345 ; 
            RECT 5.335 4.61 5.835 37.875 ; 
            RECT 10.815 4.61 11.315 37.875 ; 
            RECT 16.295 4.61 16.795 37.875 ; 
            RECT 21.775 4.61 22.275 37.875 ; 
            RECT 27.255 4.61 27.755 37.875 ; 
            RECT 5.335 29.34 7.06 29.84 ; 
            RECT 9.59 29.34 11.315 29.84 ; 
            RECT 10.815 29.34 12.54 29.84 ; 
            RECT 15.07 29.34 16.795 29.84 ; 
            RECT 16.295 29.34 18.02 29.84 ; 
            RECT 20.55 29.34 22.275 29.84 ; 
            RECT 21.775 29.34 23.5 29.84 ; 
            RECT 26.03 29.34 27.755 29.84 ; 
            RECT 5.335 23.595 7.06 24.095 ; 
            RECT 9.59 23.595 11.315 24.095 ; 
            RECT 10.815 23.595 12.54 24.095 ; 
            RECT 15.07 23.595 16.795 24.095 ; 
            RECT 16.295 23.595 18.02 24.095 ; 
            RECT 20.55 23.595 22.275 24.095 ; 
            RECT 21.775 23.595 23.5 24.095 ; 
            RECT 26.03 23.595 27.755 24.095 ; 
            RECT 5.335 17.85 7.06 18.35 ; 
            RECT 9.59 17.85 11.315 18.35 ; 
            RECT 10.815 17.85 12.54 18.35 ; 
            RECT 15.07 17.85 16.795 18.35 ; 
            RECT 16.295 17.85 18.02 18.35 ; 
            RECT 20.55 17.85 22.275 18.35 ; 
            RECT 21.775 17.85 23.5 18.35 ; 
            RECT 26.03 17.85 27.755 18.35 ; 
            RECT 5.335 12.105 7.06 12.605 ; 
            RECT 9.59 12.105 11.315 12.605 ; 
            RECT 10.815 12.105 12.54 12.605 ; 
            RECT 15.07 12.105 16.795 12.605 ; 
            RECT 16.295 12.105 18.02 12.605 ; 
            RECT 20.55 12.105 22.275 12.605 ; 
            RECT 21.775 12.105 23.5 12.605 ; 
            RECT 26.03 12.105 27.755 12.605 ; 
            RECT 5.335 37.875 27.755 38.875 ; 
            RECT 1.08 33.57 4.61 37.1 ; 
            RECT 6.56 33.57 10.09 37.1 ; 
            RECT 12.04 33.57 15.57 37.1 ; 
            RECT 17.52 33.57 21.05 37.1 ; 
            RECT 23 33.57 26.53 37.1 ; 
            RECT 28.48 33.57 32.01 37.1 ; 
            RECT 1.08 27.825 4.61 31.355 ; 
            RECT 6.56 27.825 10.09 31.355 ; 
            RECT 12.04 27.825 15.57 31.355 ; 
            RECT 17.52 27.825 21.05 31.355 ; 
            RECT 23 27.825 26.53 31.355 ; 
            RECT 28.48 27.825 32.01 31.355 ; 
            RECT 1.08 22.08 4.61 25.61 ; 
            RECT 6.56 22.08 10.09 25.61 ; 
            RECT 12.04 22.08 15.57 25.61 ; 
            RECT 17.52 22.08 21.05 25.61 ; 
            RECT 23 22.08 26.53 25.61 ; 
            RECT 28.48 22.08 32.01 25.61 ; 
            RECT 1.08 16.335 4.61 19.865 ; 
            RECT 6.56 16.335 10.09 19.865 ; 
            RECT 12.04 16.335 15.57 19.865 ; 
            RECT 17.52 16.335 21.05 19.865 ; 
            RECT 23 16.335 26.53 19.865 ; 
            RECT 28.48 16.335 32.01 19.865 ; 
            RECT 1.08 10.59 4.61 14.12 ; 
            RECT 6.56 10.59 10.09 14.12 ; 
            RECT 12.04 10.59 15.57 14.12 ; 
            RECT 17.52 10.59 21.05 14.12 ; 
            RECT 23 10.59 26.53 14.12 ; 
            RECT 28.48 10.59 32.01 14.12 ; 
            RECT 1.08 4.845 4.61 8.375 ; 
            RECT 6.56 4.845 10.09 8.375 ; 
            RECT 12.04 4.845 15.57 8.375 ; 
            RECT 17.52 4.845 21.05 8.375 ; 
            RECT 23 4.845 26.53 8.375 ; 
            RECT 28.48 4.845 32.01 8.375 ; 
    END 
END mim_array 
END LIBRARY 

