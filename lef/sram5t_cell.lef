VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram5t_cell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sram5t_cell 0 0 ;
  SIZE 3.255 BY 5.865 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.15 0 0.41 5.865 ;
    END
  END BL
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.56 3.255 2.79 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 5.535 3.255 5.865 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 3.255 0.33 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0 0 3.255 0.27 ;
      RECT 2.135 0.27 2.465 1.33 ;
      RECT 0.115 0.66 0.445 2.34 ;
      RECT 0.375 2.51 0.545 2.88 ;
      RECT 0.715 0.58 0.885 3.01 ;
      RECT 2.505 2.93 2.675 3.01 ;
      RECT 0.715 3.01 2.675 3.18 ;
      RECT 2.505 3.18 2.675 3.26 ;
      RECT 0.715 3.18 0.885 5.145 ;
      RECT 1.055 2.51 1.225 2.59 ;
      RECT 2.845 0.58 3.015 2.59 ;
      RECT 1.055 2.59 3.015 2.76 ;
      RECT 1.055 2.76 1.225 2.84 ;
      RECT 2.845 2.76 3.015 5.145 ;
      RECT 1.495 3.475 1.825 5.455 ;
      RECT 0 5.455 3.255 5.865 ;
    LAYER met1 ;
      RECT 0.135 1.34 0.425 1.66 ;
  END
END sram5t_cell

END LIBRARY
