VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN placement_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 403200 126000 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 800 BY 1 STEP 480 0 ;
ROW ROW_1 gsk_cml 9600 50400 FS DO 800 BY 1 STEP 480 0 ;
ROW ROW_2 gsk_cml 9600 75600 N DO 800 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - bias1 gsk_bias_1 + PLACED ( 100800 75600 ) N ;
    - bias0 gsk_bias_1 + PLACED ( 200160 50400 ) FS ;
    - bias2 gsk_bias_1 + PLACED ( 9600 50400 ) FS ;
    - serial0 gsk_rmux2_1 + PLACED ( 9600 75600 ) N ;
    - stage0 gsk_buf_1 + PLACED ( 60000 75600 ) N ;
    - line0 gsk_drv_1 + PLACED ( 250000 75600 ) N ;
END COMPONENTS
END DESIGN
