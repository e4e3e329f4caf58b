VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN density_strap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 25200 ) ;
VIAS 1 ;
    - via_tv2 + VIARULE viagen67 + CUTSIZE 900 900 + LAYERS TopMetal1 TopVia2 TopMetal2 + CUTSPACING 1060 1060 + ENCLOSURE 500 810 570 500 + ROWCOL 1 2 ;
END VIAS
COMPONENTS 1 ;
    - cell0 rail_cell + PLACED ( 10000 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED TopMetal2 1250 + SHAPE STRIPE ( 40000 -1260 ) ( 40000 51660 )
      NEW TopMetal1 2520 + SHAPE FOLLOWPIN ( 0 25200 ) ( 60000 25200 )
      NEW TopMetal1 0 + SHAPE STRIPE ( 40000 25200 ) via_tv2
      NEW Metal1 1680 + SHAPE FOLLOWPIN ( 0 25200 ) ( 60000 25200 ) ;
    - VEE ( * VEE ) + USE GROUND
      + ROUTED TopMetal2 4000 + SHAPE STRIPE ( 50000 -1260 ) ( 50000 51660 )
      NEW TopMetal1 2520 + SHAPE FOLLOWPIN ( 0 0 ) ( 60000 0 )
      NEW TopMetal1 0 + SHAPE STRIPE ( 50000 0 ) via_tv2
      NEW Metal1 1680 + SHAPE FOLLOWPIN ( 0 0 ) ( 60000 0 ) ;
END SPECIALNETS
END DESIGN
