MACRO test_logic
    SIZE 0.96 BY 3.33 ;
END test_logic
