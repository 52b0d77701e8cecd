VERSION 5.8 ;
MACRO garbled
    CLASS CORE ;
    SIZE 0.96 BY BY 3.33 ;
    SITE ncl_site ;
    PIN A
        PORT
            LAYER li1 ;
                RECT 0.155 1.21 ;
        END
END garbled
END LIBRARY
