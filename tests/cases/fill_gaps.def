VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_gaps_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 67200 100800 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 gsk_cml 9600 50400 FS DO 100 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - end_left0 gsk_fill_1 + FIXED ( 9600 25200 ) N ;
    - bias0 gsk_bias_1 + PLACED ( 11520 25200 ) N ;
    - bias1 gsk_bias_1 + PLACED ( 29760 25200 ) N ;
    - end_right0 gsk_fill_1 + FIXED ( 55680 25200 ) N ;
    - end_left1 gsk_fill_1 + FIXED ( 9600 50400 ) FS ;
    - bias2 gsk_bias_1 + PLACED ( 13440 50400 ) FS ;
    - end_right1 gsk_fill_1 + FIXED ( 55680 50400 ) FS ;
END COMPONENTS
END DESIGN
