VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN clock_drivers_row_end_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 403200 126000 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 800 BY 1 STEP 480 0 ;
ROW ROW_1 gsk_cml 9600 50400 FS DO 800 BY 1 STEP 480 0 ;
ROW ROW_2 gsk_cml 9600 75600 N DO 800 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - serial0 gsk_rmux2_1 + FIXED ( -163200 25200 ) N ;
    - clock0 gsk_buf_2 + PLACED ( 300000 75600 ) N ;
END COMPONENTS
NETS 2 ;
    - clock ( clock0 Y ) ( serial0 CK ) ;
    - clock_n ( clock0 Y_N ) ( serial0 CK_N ) ;
END NETS
END DESIGN
