VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram5t_cell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sram5t_cell 0 0 ;
  SIZE 3.915 BY 6.125 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.15 0 0.41 6.125 ;
    END
  END BL
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.68 3.915 2.91 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 5.795 3.915 6.125 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 3.915 0.33 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0 0 3.915 0.27 ;
      RECT 2.185 0.27 2.515 2.44 ;
      RECT 0.115 0.66 0.445 2.46 ;
      RECT 0.665 2.63 0.835 3 ;
      RECT 1.005 0.58 1.175 3.13 ;
      RECT 3.165 3.05 3.335 3.13 ;
      RECT 1.005 3.13 3.335 3.3 ;
      RECT 3.165 3.3 3.335 3.38 ;
      RECT 1.005 3.3 1.175 5.405 ;
      RECT 1.345 2.63 1.515 2.71 ;
      RECT 3.505 0.58 3.675 2.71 ;
      RECT 1.345 2.71 3.675 2.88 ;
      RECT 1.345 2.88 1.515 2.96 ;
      RECT 3.505 2.88 3.675 5.405 ;
      RECT 2.175 3.595 2.505 5.715 ;
      RECT 0 5.715 3.915 6.125 ;
    LAYER met1 ;
      RECT 0.135 1.4 0.425 1.72 ;
  END
END sram5t_cell

END LIBRARY
