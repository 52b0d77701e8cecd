# written by hand for tests/test_datasheet.py
VERSION 5.8 ;
MACRO test_th22
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 3.33 ;
    SYMMETRY X Y ;
    SITE test_site ;
    PIN A
        DIRECTION INPUT ;
    END A
END test_th22
END LIBRARY
