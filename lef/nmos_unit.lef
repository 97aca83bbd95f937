# nmos_unit.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO nmos_unit
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.63 BY 4.13 ;
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.86 2.475 4.77 2.955 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.23 3.095 4.4 3.385 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.86 0.705 4.77 1.185 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 5.505 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.89 1.325 1.06 2.335 ; 
            RECT 1.67 1.325 1.84 2.335 ; 
            RECT 2.45 1.325 2.62 2.335 ; 
            RECT 3.01 1.325 3.18 2.335 ; 
            RECT 3.79 1.325 3.96 2.335 ; 
            RECT 4.57 1.325 4.74 2.335 ; 
            RECT 1.12 3.155 4.51 3.325 ; 
            RECT 0.125 0.125 5.505 0.535 ; 
            RECT 0.125 3.595 5.505 4.005 ; 
            RECT 0.125 0.535 0.535 3.595 ; 
            RECT 5.095 0.535 5.505 3.595 ; 
        LAYER met1 ;
            RECT 0.86 2.475 4.77 2.955 ; 
            RECT 1.23 3.095 4.4 3.385 ; 
            RECT 0.86 0.705 4.77 1.185 ; 
            RECT 0.125 0.125 5.505 0.535 ; 
            RECT 0.86 0.705 1.09 2.335 ; 
            RECT 1.64 1.325 1.87 2.955 ; 
            RECT 2.42 0.705 2.65 2.335 ; 
            RECT 2.98 0.705 3.21 2.335 ; 
            RECT 3.76 1.325 3.99 2.955 ; 
            RECT 4.54 0.705 4.77 2.335 ; 
            RECT 0.86 0.705 4.77 1.185 ; 
            RECT 0.86 2.475 4.77 2.955 ; 
            RECT 1.23 3.095 4.4 3.385 ; 
            RECT 0.125 0.125 5.505 0.535 ; 
            RECT 0.125 3.595 5.505 4.005 ; 
            RECT 0.125 0.535 0.535 3.595 ; 
            RECT 5.095 0.535 5.505 3.595 ; 
    END 
END nmos_unit 
END LIBRARY 

