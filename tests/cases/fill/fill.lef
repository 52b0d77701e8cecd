MACRO test_fill
    SIZE 0.48 BY 3.33 ;
END test_fill
