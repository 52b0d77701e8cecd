VERSION 5.8 ;
MACRO one_spot
    CLASS CORE ;
    FOREIGN one_spot 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 3.33 ;
    SYMMETRY X Y ;
    SITE ncl_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.155 1.21 0.325 1.38 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0 -0.17 0.96 0.17 ;
            LAYER met1 ;
                RECT 0 -0.24 0.96 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0 3.16 0.96 3.5 ;
            LAYER met1 ;
                RECT 0 3.09 0.96 3.57 ;
        END
    END VPWR
END one_spot
END LIBRARY
