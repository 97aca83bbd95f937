# rstring.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO rstring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.25 BY 10.19 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 10.605 1.05 10.835 3.14 ; 
        END 
    END TOP 
    PIN T1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.415 7.05 3.815 9.14 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.585 1.05 4.985 3.14 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.755 7.05 6.155 9.14 ; 
        END 
    END T3 
    PIN T4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.925 1.05 7.325 3.14 ; 
        END 
    END T4 
    PIN T5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 7.095 7.05 8.495 9.14 ; 
        END 
    END T5 
    PIN T6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 8.265 1.05 9.665 3.14 ; 
        END 
    END T6 
    PIN T7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 9.435 7.05 10.835 9.14 ; 
        END 
    END T7 
    PIN BOT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.415 1.05 2.645 3.14 ; 
        END 
    END BOT 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 13.125 0.535 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 1.185 1.015 1.535 3.095 ; 
            RECT 1.185 7.095 1.535 9.175 ; 
            RECT 2.355 1.015 2.705 3.095 ; 
            RECT 2.355 7.095 2.705 9.175 ; 
            RECT 3.525 1.015 3.875 3.095 ; 
            RECT 3.525 7.095 3.875 9.175 ; 
            RECT 4.695 1.015 5.045 3.095 ; 
            RECT 4.695 7.095 5.045 9.175 ; 
            RECT 5.865 1.015 6.215 3.095 ; 
            RECT 5.865 7.095 6.215 9.175 ; 
            RECT 7.035 1.015 7.385 3.095 ; 
            RECT 7.035 7.095 7.385 9.175 ; 
            RECT 8.205 1.015 8.555 3.095 ; 
            RECT 8.205 7.095 8.555 9.175 ; 
            RECT 9.375 1.015 9.725 3.095 ; 
            RECT 9.375 7.095 9.725 9.175 ; 
            RECT 10.545 1.015 10.895 3.095 ; 
            RECT 10.545 7.095 10.895 9.175 ; 
            RECT 11.715 1.015 12.065 3.095 ; 
            RECT 11.715 7.095 12.065 9.175 ; 
            RECT 0.125 0.125 13.125 0.535 ; 
            RECT 0.125 9.655 13.125 10.065 ; 
            RECT 0.125 0.535 0.535 9.655 ; 
            RECT 12.715 0.535 13.125 9.655 ; 
        LAYER met1 ;
            RECT 0.535 1.05 1.475 3.14 ; 
            RECT 0.535 7.05 1.475 9.14 ; 
            RECT 11.775 1.05 12.715 3.14 ; 
            RECT 11.775 7.05 12.715 9.14 ; 
            RECT 10.605 1.05 10.835 3.14 ; 
            RECT 2.415 7.05 3.815 9.14 ; 
            RECT 3.585 1.05 4.985 3.14 ; 
            RECT 4.755 7.05 6.155 9.14 ; 
            RECT 5.925 1.05 7.325 3.14 ; 
            RECT 7.095 7.05 8.495 9.14 ; 
            RECT 8.265 1.05 9.665 3.14 ; 
            RECT 9.435 7.05 10.835 9.14 ; 
            RECT 2.415 1.05 2.645 3.14 ; 
            RECT 0.125 0.125 13.125 0.535 ; 
            RECT 2.415 7.05 3.815 9.14 ; 
            RECT 3.585 1.05 4.985 3.14 ; 
            RECT 4.755 7.05 6.155 9.14 ; 
            RECT 5.925 1.05 7.325 3.14 ; 
            RECT 7.095 7.05 8.495 9.14 ; 
            RECT 8.265 1.05 9.665 3.14 ; 
            RECT 9.435 7.05 10.835 9.14 ; 
            RECT 1.245 1.05 1.475 3.14 ; 
            RECT 1.245 7.05 1.475 9.14 ; 
            RECT 2.415 1.05 2.645 3.14 ; 
            RECT 2.415 7.05 2.645 9.14 ; 
            RECT 3.585 1.05 3.815 3.14 ; 
            RECT 3.585 7.05 3.815 9.14 ; 
            RECT 4.755 1.05 4.985 3.14 ; 
            RECT 4.755 7.05 4.985 9.14 ; 
            RECT 5.925 1.05 6.155 3.14 ; 
            RECT 5.925 7.05 6.155 9.14 ; 
            RECT 7.095 1.05 7.325 3.14 ; 
            RECT 7.095 7.05 7.325 9.14 ; 
            RECT 8.265 1.05 8.495 3.14 ; 
            RECT 8.265 7.05 8.495 9.14 ; 
            RECT 9.435 1.05 9.665 3.14 ; 
            RECT 9.435 7.05 9.665 9.14 ; 
            RECT 10.605 1.05 10.835 3.14 ; 
            RECT 10.605 7.05 10.835 9.14 ; 
            RECT 11.775 1.05 12.005 3.14 ; 
            RECT 11.775 7.05 12.005 9.14 ; 
            RECT 0.125 0.125 13.125 0.535 ; 
            RECT 0.125 9.655 13.125 10.065 ; 
            RECT 0.125 0.535 0.535 9.655 ; 
            RECT 12.715 0.535 13.125 9.655 ; 
    END 
END rstring 
END LIBRARY 

