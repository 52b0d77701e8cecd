VERSION 5.8 ;
MACRO ncl_inv_1
    CLASS CORE  ;
    FOREIGN ncl_inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 3.33 ;
    SYMMETRY X Y ;
    SITE ncl_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.115 1.11 1.285 1.21 ;
                RECT 0.635 1.21 1.285 1.38 ;
                RECT 0.635 1.38 0.805 2.025 ;
                RECT 1.115 1.38 1.285 1.48 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0 -0.17 1.92 0.17 ;
                RECT 0.395 0.17 0.565 0.74 ;
            LAYER met1 ;
                RECT 0 -0.24 1.92 0.24 ;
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
                RECT -0.19 1.695 2.11 3.52 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0.395 2.59 0.565 3.16 ;
                RECT 1.355 2.59 1.525 3.16 ;
                RECT 0 3.16 1.92 3.5 ;
            LAYER met1 ;
                RECT 0 3.09 1.92 3.57 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.875 0.37 1.045 0.47 ;
                RECT 0.875 0.47 1.765 0.64 ;
                RECT 0.875 0.64 1.045 0.74 ;
                RECT 1.595 0.64 1.765 2.12 ;
                RECT 0.875 2.32 1.045 2.96 ;
            LAYER met1 ;
                RECT 1.545 1.5 1.815 1.965 ;
                RECT 0.89 1.965 1.815 2.105 ;
                RECT 0.89 2.105 1.03 2.27 ;
                RECT 1.545 2.105 1.815 2.2 ;
                RECT 0.795 2.27 1.125 2.91 ;
        END
    END Y
    OBS
        LAYER met1 ;
            RECT 0.55 1.1 1.37 1.8 ;
    END
END ncl_inv_1
END LIBRARY

