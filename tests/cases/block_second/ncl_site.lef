VERSION 5.8 ;
SITE ncl_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 3.33 ;
END ncl_site
END LIBRARY
