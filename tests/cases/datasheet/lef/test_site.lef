# written by hand for tests/test_datasheet.py
VERSION 5.8 ;
SITE test_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 3.33 ;
END test_site
END LIBRARY
