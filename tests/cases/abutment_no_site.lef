VERSION 5.8 ;

MACRO abutment_no_site
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 4.800 BY 25.200 ;
END abutment_no_site

END LIBRARY
