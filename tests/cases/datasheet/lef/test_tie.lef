# written by hand for tests/test_datasheet.py
VERSION 5.8 ;
MACRO test_tie
    CLASS CORE ;
    SIZE 1.92 BY 3.33 ;
    SITE test_site ;
END test_tie
END LIBRARY
