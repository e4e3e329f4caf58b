VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vbias_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 25200 ) ;
COMPONENTS 3 ;
    - bias0 gsk_bias_1 + PLACED ( 0 0 ) N ;
    - rail0 rail_cell + PLACED ( 10000 0 ) N ;
    - tail0 tail_cell + PLACED ( 20000 0 ) N ;
END COMPONENTS
NETS 1 ;
    - vbias ( bias0 VBIAS ) ( rail0 VBIAS ) ( tail0 VBIAS ) + USE SIGNAL ;
END NETS
END DESIGN
