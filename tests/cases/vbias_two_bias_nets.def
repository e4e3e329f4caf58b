VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN vbias_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 50400 ) ;
NONDEFAULTRULES 1 ;
    - wide
      + LAYER Metal1 WIDTH 160
      + LAYER Metal2 WIDTH 1000 SPACING 300
      + LAYER Metal3 WIDTH 1000 SPACING 300
      + LAYER Metal4 WIDTH 1000 SPACING 300
      + LAYER Metal5 WIDTH 1000 SPACING 300
      + LAYER TopMetal1 WIDTH 1640
      + LAYER TopMetal2 WIDTH 2000
    ;
END NONDEFAULTRULES
COMPONENTS 3 ;
    - bias0 gsk_bias_1 + PLACED ( 0 0 ) N ;
    - bias1 gsk_bias_1 + PLACED ( 20000 0 ) N ;
    - tail0 tail_cell + PLACED ( 10000 0 ) N ;
END COMPONENTS
NETS 2 ;
    - vbias ( bias0 VBIAS ) ( tail0 VBIAS ) + USE SIGNAL ;
    - vbias_second ( bias1 VBIAS ) + USE SIGNAL ;
END NETS
END DESIGN
