VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bias_centre_row_ends_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 403200 126000 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 800 BY 1 STEP 480 0 ;
ROW ROW_1 gsk_cml 9600 50400 FS DO 800 BY 1 STEP 480 0 ;
ROW ROW_2 gsk_cml 9600 75600 N DO 800 BY 1 STEP 480 0 ;
COMPONENTS 11 ;
    - end_left0 gsk_fill_1 + FIXED ( 9600 25200 ) N ;
    - bias0 gsk_bias_1 + FIXED ( 11520 25200 ) N ;
    - serial0 gsk_rmux2_1 + FIXED ( 28320 25200 ) N ;
    - bias1 gsk_bias_1 + FIXED ( 373920 25200 ) N ;
    - end_right0 gsk_fill_1 + FIXED ( 391680 25200 ) N ;
    - end_left1 gsk_fill_1 + FIXED ( 9600 50400 ) FS ;
    - end_right1 gsk_fill_1 + FIXED ( 391680 50400 ) FS ;
    - end_left2 gsk_fill_1 + FIXED ( 9600 75600 ) N ;
    - end_right2 gsk_fill_1 + FIXED ( 391680 75600 ) N ;
    - bias2 gsk_bias_1 + PLACED ( 200000 50400 ) FS ;
    - stage0 gsk_buf_1 + PLACED ( 9600 75600 ) N ;
END COMPONENTS
END DESIGN
