# pnp_unit.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO pnp_unit
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 3.73 BY 3.73 ;
    PIN C 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 3.605 0.535 ; 
        END 
    END C 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.845 0.845 2.885 1.255 ; 
        END 
    END B 
    PIN E 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.57 1.54 2.16 2.19 ; 
        END 
    END E 
    OBS 
        LAYER li1 ;
            RECT 1.53 1.53 2.2 2.2 ; 
            RECT 0.845 0.845 2.885 1.255 ; 
            RECT 0.845 2.475 2.885 2.885 ; 
            RECT 0.845 1.255 1.255 2.475 ; 
            RECT 2.475 1.255 2.885 2.475 ; 
            RECT 0.125 0.125 3.605 0.535 ; 
            RECT 0.125 3.195 3.605 3.605 ; 
            RECT 0.125 0.535 0.535 3.195 ; 
            RECT 3.195 0.535 3.605 3.195 ; 
        LAYER met1 ;
            RECT 0.125 0.125 3.605 0.535 ; 
            RECT 0.845 0.845 2.885 1.255 ; 
            RECT 1.57 1.54 2.16 2.19 ; 
            RECT 1.57 1.54 2.16 2.19 ; 
            RECT 0.845 0.845 2.885 1.255 ; 
            RECT 0.845 2.475 2.885 2.885 ; 
            RECT 0.845 1.255 1.255 2.475 ; 
            RECT 2.475 1.255 2.885 2.475 ; 
            RECT 0.125 0.125 3.605 0.535 ; 
            RECT 0.125 3.195 3.605 3.605 ; 
            RECT 0.125 0.535 0.535 3.195 ; 
            RECT 3.195 0.535 3.605 3.195 ; 
    END 
END pnp_unit 
END LIBRARY 

