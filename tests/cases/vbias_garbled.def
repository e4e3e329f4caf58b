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
COMPONENTS 2 ;
    - bias0 gsk_bias_1 + PLACED ( 0 0 ) N ;
    - tail0 tail_cell + PLACED ( 0 25200 ) FS ;
END COMPONENTS
NETS 1 ;
    - vbias ( bias0 VBIAS ) ( tail0 VBIAS ) + USE SIGNAL + NONDEFAULTRULE wide
      + ROUTED Metal4 ( 5000 2940 ) ( * 4746O )
      NEW Metal3 ( 5000 2940 ) Via3_XY
      NEW Metal3 ( 5000 47460 ) Via3_XY ;
END NETS
END DESIGN
