VERSION 5.8 ;
MACRO ncl_th12_1
    CLASS CORE  ;
    FOREIGN ncl_th12_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 3.33 ;
    SYMMETRY X Y ;
    SITE ncl_site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.115 1.135 1.285 1.75 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.635 1.21 0.805 2.03 ;
        END
    END B
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.835 0.37 2.005 0.47 ;
                RECT 1.835 0.47 2.725 0.64 ;
                RECT 1.835 0.64 2.005 0.74 ;
                RECT 2.555 0.64 2.725 1.95 ;
                RECT 2.075 1.95 2.725 2.12 ;
                RECT 1.835 2.32 2.005 2.96 ;
            LAYER met1 ;
                RECT 1.995 1.9 2.325 1.965 ;
                RECT 1.85 1.965 2.325 2.17 ;
                RECT 1.85 2.17 2.23 2.27 ;
                RECT 1.755 2.27 2.23 2.475 ;
                RECT 1.755 2.475 2.085 2.91 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 0 -0.17 2.88 0.17 ;
                RECT 0.395 0.17 0.565 0.74 ;
                RECT 1.355 0.17 1.525 0.74 ;
            LAYER met1 ;
                RECT 0 -0.24 2.88 0.24 ;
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
                RECT -0.19 1.695 3.07 3.52 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER li1 ;
                RECT 1.355 2.59 1.525 3.16 ;
                RECT 2.315 2.59 2.485 3.16 ;
                RECT 0 3.16 2.88 3.5 ;
            LAYER met1 ;
                RECT 0 3.09 2.88 3.57 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.875 0.37 1.045 0.74 ;
            RECT 2.075 1.135 2.245 1.21 ;
            RECT 1.595 1.21 2.245 1.38 ;
            RECT 1.595 1.38 1.765 1.95 ;
            RECT 2.075 1.38 2.245 1.505 ;
            RECT 1.115 1.95 1.765 2.12 ;
            RECT 0.395 2.32 1.045 2.96 ;
        LAYER met1 ;
            RECT 0.795 0.42 1.125 0.485 ;
            RECT 0.795 0.485 1.75 0.625 ;
            RECT 0.795 0.625 1.125 0.69 ;
            RECT 1.61 0.625 1.75 1.16 ;
            RECT 1.515 1.16 1.845 1.8 ;
            RECT 1.035 1.9 1.365 1.965 ;
            RECT 0.89 1.965 1.365 2.17 ;
            RECT 0.89 2.17 1.27 2.27 ;
            RECT 0.795 2.27 1.27 2.475 ;
            RECT 0.795 2.475 1.125 2.91 ;
    END
END ncl_th12_1
END LIBRARY

