VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_vbias_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 67200 75600 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - end_left0 gsk_fill_1 + FIXED ( 9600 25200 ) N ;
    - bias0 gsk_bias_1 + PLACED ( 11520 25200 ) N ;
    - fill0 gsk_fill_1 + PLACED ( 28320 25200 ) N ;
    - fill1 gsk_fill_1 + PLACED ( 30240 25200 ) N ;
    - fill2 gsk_fill_1 + PLACED ( 32640 25200 ) N ;
    - end_right0 gsk_fill_1 + FIXED ( 55680 25200 ) N ;
END COMPONENTS
NETS 1 ;
    - vbias ( bias0 VBIAS ) + USE SIGNAL ;
END NETS
END DESIGN
