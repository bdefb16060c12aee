VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram5t_cell
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sram5t_cell 0 0 ;
  SIZE 4.275 BY 6.355 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.15 0 0.41 6.355 ;
    END
  END BL
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 2.76 4.275 2.99 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 6.025 4.275 6.355 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 0 4.275 0.33 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0 0 4.275 0.27 ;
      RECT 3.085 0.27 3.415 2.45 ;
      RECT 0.115 0.66 0.445 2.54 ;
      RECT 0.515 2.71 0.685 3.08 ;
      RECT 0.855 0.58 1.025 3.21 ;
      RECT 3.525 3.13 3.695 3.21 ;
      RECT 0.855 3.21 3.695 3.38 ;
      RECT 3.525 3.38 3.695 3.46 ;
      RECT 0.855 3.38 1.025 5.635 ;
      RECT 1.195 2.71 1.365 2.79 ;
      RECT 3.865 0.58 4.035 2.79 ;
      RECT 1.195 2.79 4.035 2.96 ;
      RECT 1.195 2.96 1.365 3.04 ;
      RECT 3.865 2.96 4.035 5.635 ;
      RECT 1.545 3.675 1.875 5.945 ;
      RECT 0 5.945 4.275 6.355 ;
    LAYER met1 ;
      RECT 0.135 1.44 0.425 1.76 ;
  END
END sram5t_cell

END LIBRARY
