# pmos_unit.lef  Written by trillage build from the catalogue.
VERSION 5.8 ; 
MACRO pmos_unit
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.74 BY 5.32 ;
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.915 3.61 4.825 4.09 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.285 4.23 4.455 4.52 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.915 0.76 4.825 1.24 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 5.56 0.59 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.945 1.41 1.115 3.44 ; 
            RECT 1.725 1.41 1.895 3.44 ; 
            RECT 2.505 1.41 2.675 3.44 ; 
            RECT 3.065 1.41 3.235 3.44 ; 
            RECT 3.845 1.41 4.015 3.44 ; 
            RECT 4.625 1.41 4.795 3.44 ; 
            RECT 1.175 4.29 4.565 4.46 ; 
            RECT 0.18 0.18 5.56 0.59 ; 
            RECT 0.18 4.73 5.56 5.14 ; 
            RECT 0.18 0.59 0.59 4.73 ; 
            RECT 5.15 0.59 5.56 4.73 ; 
        LAYER met1 ;
            RECT 0.915 3.61 4.825 4.09 ; 
            RECT 1.285 4.23 4.455 4.52 ; 
            RECT 0.915 0.76 4.825 1.24 ; 
            RECT 0.18 0.18 5.56 0.59 ; 
            RECT 0.915 0.76 1.145 3.47 ; 
            RECT 1.695 1.38 1.925 4.09 ; 
            RECT 2.475 0.76 2.705 3.47 ; 
            RECT 3.035 0.76 3.265 3.47 ; 
            RECT 3.815 1.38 4.045 4.09 ; 
            RECT 4.595 0.76 4.825 3.47 ; 
            RECT 0.915 0.76 4.825 1.24 ; 
            RECT 0.915 3.61 4.825 4.09 ; 
            RECT 1.285 4.23 4.455 4.52 ; 
            RECT 0.18 0.18 5.56 0.59 ; 
            RECT 0.18 4.73 5.56 5.14 ; 
            RECT 0.18 0.59 0.59 4.73 ; 
            RECT 5.15 0.59 5.56 4.73 ; 
    END 
END pmos_unit 
END LIBRARY 

