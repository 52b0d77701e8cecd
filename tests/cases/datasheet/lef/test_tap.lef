# written by hand for tests/test_datasheet.py
VERSION 5.8 ;
MACRO test_tap
    CLASS CORE ;
    SIZE 0.48 BY 3.33 ;
    SITE test_site ;
END test_tap
END LIBRARY
