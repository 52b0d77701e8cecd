VERSION 5.8 ;
MACRO ncl_th22_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 3.33 ;
    SYMMETRY X Y ;
    SITE ncl_site ;
    PIN A
        DIRECTION INPUT ;
    END A
END ncl_th22_1
MACRO ncl_inv_1
    CLASS CORE  ;
    SIZE 2.4 BY 3.33 ;
    SITE ncl_site ;
END ncl_inv_1
MACRO ncl_tap_1
    CLASS CORE WELLTAP ;
    SIZE 0.48 BY 3.33 ;
    SITE ncl_site ;
END ncl_tap_1
END LIBRARY
