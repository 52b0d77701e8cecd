VERSION 5.8 ;
MACRO ncl_tap_1
    CLASS CORE WELLTAP ;
    FOREIGN ncl_tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 3.33 ;
    SYMMETRY X Y ;
    SITE ncl_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0 -0.17 0.48 0.17 ;
                RECT 0.155 0.17 0.325 1.295 ;
            LAYER met1 ;
                RECT 0 -0.24 0.48 0.24 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.155 -0.085 0.325 0.085 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.695 0.67 3.52 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0.155 2.035 0.325 3.16 ;
                RECT 0 3.16 0.48 3.5 ;
            LAYER met1 ;
                RECT 0 3.09 0.48 3.57 ;
        END
    END VPWR
END ncl_tap_1
END LIBRARY

