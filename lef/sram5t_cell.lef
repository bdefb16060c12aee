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
      RECT 0 0 3.915 6.125 ;
    LAYER met1 ;
      RECT 0.135 1.4 0.425 1.72 ;
  END
END sram5t_cell

END LIBRARY
