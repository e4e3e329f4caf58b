VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fill_vbias_two_nets_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 67200 75600 ) ;
ROW ROW_0 gsk_cml 9600 25200 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - bias0 gsk_bias_1 + PLACED ( 9600 25200 ) N ;
    - fill0 gsk_fill_1 + PLACED ( 26400 25200 ) N ;
    - bias1 gsk_bias_1 + PLACED ( 28320 25200 ) N ;
END COMPONENTS
NETS 2 ;
    - vbias ( bias0 VBIAS ) + USE SIGNAL ;
    - vbias_second ( bias1 VBIAS ) + USE SIGNAL ;
END NETS
END DESIGN
