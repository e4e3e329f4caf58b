VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_vbias_term_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120000 75600 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 210 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - end_left0 gsk_fill_1 + FIXED ( 9600 25200 ) N ;
    - bias0 gsk_bias_1 + PLACED ( 11520 25200 ) N ;
    - term0 gsk_term_1 + PLACED ( 28320 25200 ) N ;
    - term1 gsk_term_1 + PLACED ( 70080 25200 ) N ;
END COMPONENTS
NETS 1 ;
    - vbias ( bias0 VBIAS ) + USE SIGNAL ;
END NETS
END DESIGN
