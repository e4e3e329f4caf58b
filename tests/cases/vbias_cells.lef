VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gsk_bias_1
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 10.000 BY 25.200 ;
    SYMMETRY X ;
    PIN VBIAS
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 2.730 10.000 3.150 ;
        END
    END VBIAS
END gsk_bias_1

MACRO tail_cell
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 10.000 BY 25.200 ;
    SYMMETRY X ;
    PIN VBIAS
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 2.730 10.000 3.150 ;
        END
    END VBIAS
END tail_cell

MACRO pair_cell
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 20.000 BY 25.200 ;
    SYMMETRY X ;
    PIN VBIAS
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 2.730 10.000 3.150 ;
        RECT 10.000 2.730 20.000 3.150 ;
        END
    END VBIAS
END pair_cell

MACRO rail_cell
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 10.000 BY 25.200 ;
    SYMMETRY X ;
    PIN VBIAS
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
        LAYER Metal3 ;
        RECT 0.000 2.730 10.000 3.150 ;
        END
    END VBIAS
END rail_cell

END LIBRARY
