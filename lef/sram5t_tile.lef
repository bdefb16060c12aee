VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sram5t_tile
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sram5t_tile 0 0 ;
  SIZE 62.64 BY 336.96 ;
  SYMMETRY X Y ;
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.15 238.03 0.41 336.96 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.42 238.03 7.68 336.96 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.98 238.03 8.24 336.96 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.25 238.03 15.51 336.96 ;
    END
  END BL3
  PIN BL4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.81 238.03 16.07 336.96 ;
    END
  END BL4
  PIN BL5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.08 238.03 23.34 336.96 ;
    END
  END BL5
  PIN BL6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.64 238.03 23.9 336.96 ;
    END
  END BL6
  PIN BL7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 30.91 238.03 31.17 336.96 ;
    END
  END BL7
  PIN BL8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 31.47 238.03 31.73 336.96 ;
    END
  END BL8
  PIN BL9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 38.74 238.03 39 336.96 ;
    END
  END BL9
  PIN BL10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 39.3 238.03 39.56 336.96 ;
    END
  END BL10
  PIN BL11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.57 238.03 46.83 336.96 ;
    END
  END BL11
  PIN BL12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 47.13 238.03 47.39 336.96 ;
    END
  END BL12
  PIN BL13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.4 238.03 54.66 336.96 ;
    END
  END BL13
  PIN BL14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.96 238.03 55.22 336.96 ;
    END
  END BL14
  PIN BL15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 62.23 238.03 62.49 336.96 ;
    END
  END BL15
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 241.64 62.64 241.87 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 248.3 62.64 248.53 ;
    END
  END WL1
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 253.89 62.64 254.12 ;
    END
  END WL2
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 260.55 62.64 260.78 ;
    END
  END WL3
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 266.14 62.64 266.37 ;
    END
  END WL4
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 272.8 62.64 273.03 ;
    END
  END WL5
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 278.39 62.64 278.62 ;
    END
  END WL6
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 285.05 62.64 285.28 ;
    END
  END WL7
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 290.64 62.64 290.87 ;
    END
  END WL8
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 297.3 62.64 297.53 ;
    END
  END WL9
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 302.89 62.64 303.12 ;
    END
  END WL10
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 309.55 62.64 309.78 ;
    END
  END WL11
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 315.14 62.64 315.37 ;
    END
  END WL12
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 321.8 62.64 322.03 ;
    END
  END WL13
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 327.39 62.64 327.62 ;
    END
  END WL14
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 334.05 62.64 334.28 ;
    END
  END WL15
  PIN PRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.25 237.83 2.48 238.49 ;
        RECT 5.35 237.83 5.58 238.49 ;
        RECT 10.08 237.83 10.31 238.49 ;
        RECT 13.18 237.83 13.41 238.49 ;
        RECT 17.91 237.83 18.14 238.49 ;
        RECT 21.01 237.83 21.24 238.49 ;
        RECT 25.74 237.83 25.97 238.49 ;
        RECT 28.84 237.83 29.07 238.49 ;
        RECT 33.57 237.83 33.8 238.49 ;
        RECT 36.67 237.83 36.9 238.49 ;
        RECT 41.4 237.83 41.63 238.49 ;
        RECT 44.5 237.83 44.73 238.49 ;
        RECT 49.23 237.83 49.46 238.49 ;
        RECT 52.33 237.83 52.56 238.49 ;
        RECT 57.06 237.83 57.29 238.49 ;
        RECT 60.16 237.83 60.39 238.49 ;
        RECT 0 238.49 62.64 238.82 ;
    END
  END PRE
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.445 218.71 5.735 219.03 ;
        RECT 10.755 218.71 11.045 219.03 ;
        RECT 16.065 218.71 16.355 219.03 ;
        RECT 21.375 218.71 21.665 219.03 ;
        RECT 26.685 218.71 26.975 219.03 ;
        RECT 31.995 218.71 32.285 219.03 ;
        RECT 37.305 218.71 37.595 219.03 ;
        RECT 42.615 218.71 42.905 219.03 ;
        RECT 5.445 224.08 5.735 224.4 ;
        RECT 10.755 224.08 11.045 224.4 ;
        RECT 16.065 224.08 16.355 224.4 ;
        RECT 21.375 224.08 21.665 224.4 ;
        RECT 26.685 224.08 26.975 224.4 ;
        RECT 31.995 224.08 32.285 224.4 ;
        RECT 37.305 224.08 37.595 224.4 ;
        RECT 42.615 224.08 42.905 224.4 ;
        RECT 0 225.855 62.64 226.115 ;
        RECT 22.525 231.57 22.815 231.89 ;
        RECT 22.525 235.78 22.815 236.1 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 230.255 62.64 230.515 ;
        RECT 6.055 231.57 6.345 231.89 ;
        RECT 17.895 231.57 18.185 231.89 ;
        RECT 26.635 231.57 26.925 231.89 ;
        RECT 46.175 231.57 46.465 231.89 ;
        RECT 58.015 231.57 58.305 231.89 ;
        RECT 6.055 235.78 6.345 236.1 ;
        RECT 17.895 235.78 18.185 236.1 ;
        RECT 26.635 235.78 26.925 236.1 ;
        RECT 46.175 235.78 46.465 236.1 ;
        RECT 58.015 235.78 58.305 236.1 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 229.055 62.64 229.315 ;
        RECT 11.975 231.57 12.265 231.89 ;
        RECT 30.745 231.57 31.035 231.89 ;
        RECT 52.095 231.57 52.385 231.89 ;
        RECT 11.975 235.78 12.265 236.1 ;
        RECT 30.745 235.78 31.035 236.1 ;
        RECT 52.095 235.78 52.385 236.1 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0 226.255 62.64 226.515 ;
        RECT 34.855 231.57 35.145 231.89 ;
        RECT 40.255 231.57 40.545 231.89 ;
        RECT 34.855 235.78 35.145 236.1 ;
        RECT 40.255 235.78 40.545 236.1 ;
    END
  END TRIM3
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 46.635 218.71 46.925 219.03 ;
        RECT 46.635 224.08 46.925 224.4 ;
        RECT 0 225.455 62.64 225.715 ;
    END
  END EN
  PIN VPC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 38.515 232.925 40.565 233.185 ;
        RECT 0 236.735 62.64 237.545 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 224.965 62.64 225.315 ;
        RECT 0 230.655 62.64 231.005 ;
        RECT 0 244.755 62.64 245.415 ;
        RECT 0 257.005 62.64 257.665 ;
        RECT 0 269.255 62.64 269.915 ;
        RECT 0 281.505 62.64 282.165 ;
        RECT 0 293.755 62.64 294.415 ;
        RECT 0 306.005 62.64 306.665 ;
        RECT 0 318.255 62.64 318.915 ;
        RECT 0 330.505 62.64 331.165 ;
      LAYER met2 ;
        RECT 61.21 217.62 61.47 230.99 ;
        RECT 0.6 224.98 0.86 238.185 ;
        RECT 0.6 238.185 2.43 238.445 ;
        RECT 2.17 238.445 2.43 336.96 ;
        RECT 6.97 224.98 7.23 238.185 ;
        RECT 5.4 238.185 7.23 238.445 ;
        RECT 5.4 238.445 5.66 336.96 ;
        RECT 8.43 224.98 8.69 238.185 ;
        RECT 8.43 238.185 10.26 238.445 ;
        RECT 10 238.445 10.26 336.96 ;
        RECT 14.8 224.98 15.06 238.185 ;
        RECT 13.23 238.185 15.06 238.445 ;
        RECT 13.23 238.445 13.49 336.96 ;
        RECT 16.26 237.355 16.52 238.185 ;
        RECT 16.26 238.185 18.09 238.445 ;
        RECT 17.83 238.445 18.09 336.96 ;
        RECT 22.63 237.355 22.89 238.185 ;
        RECT 21.06 238.185 22.89 238.445 ;
        RECT 21.06 238.445 21.32 336.96 ;
        RECT 24.09 224.98 24.35 238.185 ;
        RECT 24.09 238.185 25.92 238.445 ;
        RECT 25.66 238.445 25.92 336.96 ;
        RECT 30.46 237.355 30.72 238.185 ;
        RECT 28.89 238.185 30.72 238.445 ;
        RECT 28.89 238.445 29.15 336.96 ;
        RECT 31.92 237.355 32.18 238.185 ;
        RECT 31.92 238.185 33.75 238.445 ;
        RECT 33.49 238.445 33.75 336.96 ;
        RECT 38.29 237.355 38.55 238.185 ;
        RECT 36.72 238.185 38.55 238.445 ;
        RECT 36.72 238.445 36.98 336.96 ;
        RECT 39.75 237.355 40.01 238.185 ;
        RECT 39.75 238.185 41.58 238.445 ;
        RECT 41.32 238.445 41.58 336.96 ;
        RECT 46.12 237.355 46.38 238.185 ;
        RECT 44.55 238.185 46.38 238.445 ;
        RECT 44.55 238.445 44.81 336.96 ;
        RECT 47.58 224.98 47.84 238.185 ;
        RECT 47.58 238.185 49.41 238.445 ;
        RECT 49.15 238.445 49.41 336.96 ;
        RECT 53.95 224.98 54.21 238.185 ;
        RECT 52.38 238.185 54.21 238.445 ;
        RECT 52.38 238.445 52.64 336.96 ;
        RECT 55.41 224.98 55.67 238.185 ;
        RECT 55.41 238.185 57.24 238.445 ;
        RECT 56.98 238.445 57.24 336.96 ;
        RECT 61.78 224.98 62.04 238.185 ;
        RECT 60.21 238.185 62.04 238.445 ;
        RECT 60.21 238.445 60.47 336.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.315 0.315 62.325 0.725 ;
        RECT 0.315 0.725 0.725 106.775 ;
        RECT 61.915 0.725 62.325 106.775 ;
        RECT 0.315 106.775 62.325 107.185 ;
        RECT 0.315 109.125 62.325 109.535 ;
        RECT 0.315 109.535 0.725 215.585 ;
        RECT 61.915 109.535 62.325 215.585 ;
        RECT 0.315 215.585 62.325 215.995 ;
        RECT 0 218.215 62.64 218.565 ;
        RECT 0 236.245 62.64 236.595 ;
        RECT 0 238.96 62.64 239.29 ;
        RECT 0 250.88 62.64 251.54 ;
        RECT 0 263.13 62.64 263.79 ;
        RECT 0 275.38 62.64 276.04 ;
        RECT 0 287.63 62.64 288.29 ;
        RECT 0 299.88 62.64 300.54 ;
        RECT 0 312.13 62.64 312.79 ;
        RECT 0 324.38 62.64 325.04 ;
        RECT 0 336.63 62.64 336.96 ;
      LAYER met2 ;
        RECT 1.17 106.82 1.43 236.58 ;
        RECT 1.57 218.23 1.83 237.585 ;
        RECT 1.57 237.585 3.33 237.845 ;
        RECT 3.07 237.845 3.33 336.96 ;
        RECT 6 237.355 6.26 237.585 ;
        RECT 4.5 237.585 6.26 237.845 ;
        RECT 4.5 237.845 4.76 336.96 ;
        RECT 9.4 237.355 9.66 237.585 ;
        RECT 9.4 237.585 11.16 237.845 ;
        RECT 10.9 237.845 11.16 336.96 ;
        RECT 13.83 218.23 14.09 237.585 ;
        RECT 12.33 237.585 14.09 237.845 ;
        RECT 12.33 237.845 12.59 336.96 ;
        RECT 17.23 237.355 17.49 237.585 ;
        RECT 17.23 237.585 18.99 237.845 ;
        RECT 18.73 237.845 18.99 336.96 ;
        RECT 21.66 237.355 21.92 237.585 ;
        RECT 20.16 237.585 21.92 237.845 ;
        RECT 20.16 237.845 20.42 336.96 ;
        RECT 25.06 237.355 25.32 237.585 ;
        RECT 25.06 237.585 26.82 237.845 ;
        RECT 26.56 237.845 26.82 336.96 ;
        RECT 29.49 218.23 29.75 237.585 ;
        RECT 27.99 237.585 29.75 237.845 ;
        RECT 27.99 237.845 28.25 336.96 ;
        RECT 32.89 218.23 33.15 237.585 ;
        RECT 32.89 237.585 34.65 237.845 ;
        RECT 34.39 237.845 34.65 336.96 ;
        RECT 37.32 237.355 37.58 237.585 ;
        RECT 35.82 237.585 37.58 237.845 ;
        RECT 35.82 237.845 36.08 336.96 ;
        RECT 40.72 237.355 40.98 237.585 ;
        RECT 40.72 237.585 42.48 237.845 ;
        RECT 42.22 237.845 42.48 336.96 ;
        RECT 45.15 237.355 45.41 237.585 ;
        RECT 43.65 237.585 45.41 237.845 ;
        RECT 43.65 237.845 43.91 336.96 ;
        RECT 48.55 218.23 48.81 237.585 ;
        RECT 48.55 237.585 50.31 237.845 ;
        RECT 50.05 237.845 50.31 336.96 ;
        RECT 52.98 218.23 53.24 237.585 ;
        RECT 51.48 237.585 53.24 237.845 ;
        RECT 51.48 237.845 51.74 336.96 ;
        RECT 56.38 237.355 56.64 237.585 ;
        RECT 56.38 237.585 58.14 237.845 ;
        RECT 57.88 237.845 58.14 336.96 ;
        RECT 60.81 218.23 61.07 237.585 ;
        RECT 59.31 237.585 61.07 237.845 ;
        RECT 59.31 237.845 59.57 336.96 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0 0 62.64 336.96 ;
    LAYER met1 ;
      RECT 30.255 221.625 32.305 221.885 ;
      RECT 3.705 226.655 41.205 226.915 ;
      RECT 11.095 227.055 39.275 227.315 ;
      RECT 25.805 227.455 45.195 227.715 ;
      RECT 10.235 227.855 50.685 228.115 ;
      RECT 31.115 228.255 46.055 228.515 ;
      RECT 4.315 228.655 56.605 228.915 ;
      RECT 47.115 298.49 47.405 298.81 ;
      RECT 54.385 298.49 54.675 298.81 ;
      RECT 54.945 298.49 55.235 298.81 ;
      RECT 62.215 298.49 62.505 298.81 ;
      RECT 47.115 301.61 47.405 301.93 ;
      RECT 54.385 301.61 54.675 301.93 ;
      RECT 54.945 301.61 55.235 301.93 ;
      RECT 62.215 301.61 62.505 301.93 ;
      RECT 47.115 310.74 47.405 311.06 ;
      RECT 54.385 310.74 54.675 311.06 ;
      RECT 54.945 310.74 55.235 311.06 ;
      RECT 62.215 310.74 62.505 311.06 ;
      RECT 47.115 313.86 47.405 314.18 ;
      RECT 54.385 313.86 54.675 314.18 ;
      RECT 54.945 313.86 55.235 314.18 ;
      RECT 62.215 313.86 62.505 314.18 ;
      RECT 47.115 322.99 47.405 323.31 ;
      RECT 54.385 322.99 54.675 323.31 ;
      RECT 54.945 322.99 55.235 323.31 ;
      RECT 62.215 322.99 62.505 323.31 ;
      RECT 47.115 326.11 47.405 326.43 ;
      RECT 54.385 326.11 54.675 326.43 ;
      RECT 54.945 326.11 55.235 326.43 ;
      RECT 62.215 326.11 62.505 326.43 ;
      RECT 47.115 335.24 47.405 335.56 ;
      RECT 54.385 335.24 54.675 335.56 ;
      RECT 54.945 335.24 55.235 335.56 ;
      RECT 62.215 335.24 62.505 335.56 ;
      RECT 31.455 298.49 31.745 298.81 ;
      RECT 38.725 298.49 39.015 298.81 ;
      RECT 39.285 298.49 39.575 298.81 ;
      RECT 46.555 298.49 46.845 298.81 ;
      RECT 31.455 322.99 31.745 323.31 ;
      RECT 38.725 322.99 39.015 323.31 ;
      RECT 39.285 322.99 39.575 323.31 ;
      RECT 46.555 322.99 46.845 323.31 ;
      RECT 31.455 310.74 31.745 311.06 ;
      RECT 38.725 310.74 39.015 311.06 ;
      RECT 39.285 310.74 39.575 311.06 ;
      RECT 46.555 310.74 46.845 311.06 ;
      RECT 31.455 326.11 31.745 326.43 ;
      RECT 38.725 326.11 39.015 326.43 ;
      RECT 39.285 326.11 39.575 326.43 ;
      RECT 46.555 326.11 46.845 326.43 ;
      RECT 31.455 301.61 31.745 301.93 ;
      RECT 38.725 301.61 39.015 301.93 ;
      RECT 39.285 301.61 39.575 301.93 ;
      RECT 46.555 301.61 46.845 301.93 ;
      RECT 31.455 335.24 31.745 335.56 ;
      RECT 38.725 335.24 39.015 335.56 ;
      RECT 39.285 335.24 39.575 335.56 ;
      RECT 46.555 335.24 46.845 335.56 ;
      RECT 31.455 313.86 31.745 314.18 ;
      RECT 38.725 313.86 39.015 314.18 ;
      RECT 39.285 313.86 39.575 314.18 ;
      RECT 46.555 313.86 46.845 314.18 ;
      RECT 31.455 273.99 31.745 274.31 ;
      RECT 38.725 273.99 39.015 274.31 ;
      RECT 39.285 273.99 39.575 274.31 ;
      RECT 46.555 273.99 46.845 274.31 ;
      RECT 31.455 277.11 31.745 277.43 ;
      RECT 38.725 277.11 39.015 277.43 ;
      RECT 39.285 277.11 39.575 277.43 ;
      RECT 46.555 277.11 46.845 277.43 ;
      RECT 31.455 286.24 31.745 286.56 ;
      RECT 38.725 286.24 39.015 286.56 ;
      RECT 39.285 286.24 39.575 286.56 ;
      RECT 46.555 286.24 46.845 286.56 ;
      RECT 31.455 289.36 31.745 289.68 ;
      RECT 38.725 289.36 39.015 289.68 ;
      RECT 39.285 289.36 39.575 289.68 ;
      RECT 46.555 289.36 46.845 289.68 ;
      RECT 31.455 261.74 31.745 262.06 ;
      RECT 38.725 261.74 39.015 262.06 ;
      RECT 39.285 261.74 39.575 262.06 ;
      RECT 46.555 261.74 46.845 262.06 ;
      RECT 31.455 264.86 31.745 265.18 ;
      RECT 38.725 264.86 39.015 265.18 ;
      RECT 39.285 264.86 39.575 265.18 ;
      RECT 46.555 264.86 46.845 265.18 ;
      RECT 47.115 261.74 47.405 262.06 ;
      RECT 54.385 261.74 54.675 262.06 ;
      RECT 54.945 261.74 55.235 262.06 ;
      RECT 62.215 261.74 62.505 262.06 ;
      RECT 47.115 286.24 47.405 286.56 ;
      RECT 54.385 286.24 54.675 286.56 ;
      RECT 54.945 286.24 55.235 286.56 ;
      RECT 62.215 286.24 62.505 286.56 ;
      RECT 47.115 273.99 47.405 274.31 ;
      RECT 54.385 273.99 54.675 274.31 ;
      RECT 54.945 273.99 55.235 274.31 ;
      RECT 62.215 273.99 62.505 274.31 ;
      RECT 47.115 289.36 47.405 289.68 ;
      RECT 54.385 289.36 54.675 289.68 ;
      RECT 54.945 289.36 55.235 289.68 ;
      RECT 62.215 289.36 62.505 289.68 ;
      RECT 47.115 264.86 47.405 265.18 ;
      RECT 54.385 264.86 54.675 265.18 ;
      RECT 54.945 264.86 55.235 265.18 ;
      RECT 62.215 264.86 62.505 265.18 ;
      RECT 47.115 277.11 47.405 277.43 ;
      RECT 54.385 277.11 54.675 277.43 ;
      RECT 54.945 277.11 55.235 277.43 ;
      RECT 62.215 277.11 62.505 277.43 ;
      RECT 15.795 301.61 16.085 301.93 ;
      RECT 23.065 301.61 23.355 301.93 ;
      RECT 23.625 301.61 23.915 301.93 ;
      RECT 30.895 301.61 31.185 301.93 ;
      RECT 15.795 310.74 16.085 311.06 ;
      RECT 23.065 310.74 23.355 311.06 ;
      RECT 23.625 310.74 23.915 311.06 ;
      RECT 30.895 310.74 31.185 311.06 ;
      RECT 15.795 313.86 16.085 314.18 ;
      RECT 23.065 313.86 23.355 314.18 ;
      RECT 23.625 313.86 23.915 314.18 ;
      RECT 30.895 313.86 31.185 314.18 ;
      RECT 15.795 322.99 16.085 323.31 ;
      RECT 23.065 322.99 23.355 323.31 ;
      RECT 23.625 322.99 23.915 323.31 ;
      RECT 30.895 322.99 31.185 323.31 ;
      RECT 15.795 326.11 16.085 326.43 ;
      RECT 23.065 326.11 23.355 326.43 ;
      RECT 23.625 326.11 23.915 326.43 ;
      RECT 30.895 326.11 31.185 326.43 ;
      RECT 15.795 335.24 16.085 335.56 ;
      RECT 23.065 335.24 23.355 335.56 ;
      RECT 23.625 335.24 23.915 335.56 ;
      RECT 30.895 335.24 31.185 335.56 ;
      RECT 15.795 298.49 16.085 298.81 ;
      RECT 23.065 298.49 23.355 298.81 ;
      RECT 23.625 298.49 23.915 298.81 ;
      RECT 30.895 298.49 31.185 298.81 ;
      RECT 0.135 301.61 0.425 301.93 ;
      RECT 7.405 301.61 7.695 301.93 ;
      RECT 7.965 301.61 8.255 301.93 ;
      RECT 15.235 301.61 15.525 301.93 ;
      RECT 0.135 326.11 0.425 326.43 ;
      RECT 7.405 326.11 7.695 326.43 ;
      RECT 7.965 326.11 8.255 326.43 ;
      RECT 15.235 326.11 15.525 326.43 ;
      RECT 0.135 313.86 0.425 314.18 ;
      RECT 7.405 313.86 7.695 314.18 ;
      RECT 7.965 313.86 8.255 314.18 ;
      RECT 15.235 313.86 15.525 314.18 ;
      RECT 0.135 335.24 0.425 335.56 ;
      RECT 7.405 335.24 7.695 335.56 ;
      RECT 7.965 335.24 8.255 335.56 ;
      RECT 15.235 335.24 15.525 335.56 ;
      RECT 0.135 310.74 0.425 311.06 ;
      RECT 7.405 310.74 7.695 311.06 ;
      RECT 7.965 310.74 8.255 311.06 ;
      RECT 15.235 310.74 15.525 311.06 ;
      RECT 0.135 298.49 0.425 298.81 ;
      RECT 7.405 298.49 7.695 298.81 ;
      RECT 7.965 298.49 8.255 298.81 ;
      RECT 15.235 298.49 15.525 298.81 ;
      RECT 0.135 322.99 0.425 323.31 ;
      RECT 7.405 322.99 7.695 323.31 ;
      RECT 7.965 322.99 8.255 323.31 ;
      RECT 15.235 322.99 15.525 323.31 ;
      RECT 0.135 273.99 0.425 274.31 ;
      RECT 7.405 273.99 7.695 274.31 ;
      RECT 7.965 273.99 8.255 274.31 ;
      RECT 15.235 273.99 15.525 274.31 ;
      RECT 0.135 264.86 0.425 265.18 ;
      RECT 7.405 264.86 7.695 265.18 ;
      RECT 7.965 264.86 8.255 265.18 ;
      RECT 15.235 264.86 15.525 265.18 ;
      RECT 0.135 286.24 0.425 286.56 ;
      RECT 7.405 286.24 7.695 286.56 ;
      RECT 7.965 286.24 8.255 286.56 ;
      RECT 15.235 286.24 15.525 286.56 ;
      RECT 0.135 277.11 0.425 277.43 ;
      RECT 7.405 277.11 7.695 277.43 ;
      RECT 7.965 277.11 8.255 277.43 ;
      RECT 15.235 277.11 15.525 277.43 ;
      RECT 0.135 289.36 0.425 289.68 ;
      RECT 7.405 289.36 7.695 289.68 ;
      RECT 7.965 289.36 8.255 289.68 ;
      RECT 15.235 289.36 15.525 289.68 ;
      RECT 0.135 261.74 0.425 262.06 ;
      RECT 7.405 261.74 7.695 262.06 ;
      RECT 7.965 261.74 8.255 262.06 ;
      RECT 15.235 261.74 15.525 262.06 ;
      RECT 15.795 277.11 16.085 277.43 ;
      RECT 23.065 277.11 23.355 277.43 ;
      RECT 23.625 277.11 23.915 277.43 ;
      RECT 30.895 277.11 31.185 277.43 ;
      RECT 15.795 264.86 16.085 265.18 ;
      RECT 23.065 264.86 23.355 265.18 ;
      RECT 23.625 264.86 23.915 265.18 ;
      RECT 30.895 264.86 31.185 265.18 ;
      RECT 15.795 286.24 16.085 286.56 ;
      RECT 23.065 286.24 23.355 286.56 ;
      RECT 23.625 286.24 23.915 286.56 ;
      RECT 30.895 286.24 31.185 286.56 ;
      RECT 15.795 289.36 16.085 289.68 ;
      RECT 23.065 289.36 23.355 289.68 ;
      RECT 23.625 289.36 23.915 289.68 ;
      RECT 30.895 289.36 31.185 289.68 ;
      RECT 15.795 273.99 16.085 274.31 ;
      RECT 23.065 273.99 23.355 274.31 ;
      RECT 23.625 273.99 23.915 274.31 ;
      RECT 30.895 273.99 31.185 274.31 ;
      RECT 15.795 261.74 16.085 262.06 ;
      RECT 23.065 261.74 23.355 262.06 ;
      RECT 23.625 261.74 23.915 262.06 ;
      RECT 30.895 261.74 31.185 262.06 ;
      RECT 22.075 232.925 22.405 233.185 ;
      RECT 26.185 232.925 26.515 233.185 ;
      RECT 30.295 232.925 30.625 233.185 ;
      RECT 3.885 233.325 5.075 233.585 ;
      RECT 5.605 233.325 6.795 233.585 ;
      RECT 9.805 233.325 10.995 233.585 ;
      RECT 11.525 233.325 12.715 233.585 ;
      RECT 15.725 233.325 16.915 233.585 ;
      RECT 17.445 233.325 18.635 233.585 ;
      RECT 4.335 235.78 4.625 236.1 ;
      RECT 10.255 235.78 10.545 236.1 ;
      RECT 16.175 235.78 16.465 236.1 ;
      RECT 0.135 238.03 0.425 238.35 ;
      RECT 7.405 238.03 7.695 238.35 ;
      RECT 7.965 238.03 8.255 238.35 ;
      RECT 15.235 238.03 15.525 238.35 ;
      RECT 15.795 238.03 16.085 238.35 ;
      RECT 23.065 238.03 23.355 238.35 ;
      RECT 23.625 238.03 23.915 238.35 ;
      RECT 30.895 238.03 31.185 238.35 ;
      RECT 0.135 240.36 0.425 240.68 ;
      RECT 7.405 240.36 7.695 240.68 ;
      RECT 7.965 240.36 8.255 240.68 ;
      RECT 15.235 240.36 15.525 240.68 ;
      RECT 15.795 240.36 16.085 240.68 ;
      RECT 23.065 240.36 23.355 240.68 ;
      RECT 23.625 240.36 23.915 240.68 ;
      RECT 30.895 240.36 31.185 240.68 ;
      RECT 0.135 249.49 0.425 249.81 ;
      RECT 7.405 249.49 7.695 249.81 ;
      RECT 7.965 249.49 8.255 249.81 ;
      RECT 15.235 249.49 15.525 249.81 ;
      RECT 15.795 249.49 16.085 249.81 ;
      RECT 23.065 249.49 23.355 249.81 ;
      RECT 23.625 249.49 23.915 249.81 ;
      RECT 30.895 249.49 31.185 249.81 ;
      RECT 0.135 252.61 0.425 252.93 ;
      RECT 7.405 252.61 7.695 252.93 ;
      RECT 7.965 252.61 8.255 252.93 ;
      RECT 15.235 252.61 15.525 252.93 ;
      RECT 15.795 252.61 16.085 252.93 ;
      RECT 23.065 252.61 23.355 252.93 ;
      RECT 23.625 252.61 23.915 252.93 ;
      RECT 30.895 252.61 31.185 252.93 ;
      RECT 4.995 221.225 6.185 221.485 ;
      RECT 8.585 221.225 9.775 221.485 ;
      RECT 10.305 221.225 11.495 221.485 ;
      RECT 13.895 221.225 15.085 221.485 ;
      RECT 15.615 221.225 16.805 221.485 ;
      RECT 19.205 221.225 20.395 221.485 ;
      RECT 20.925 221.225 22.115 221.485 ;
      RECT 24.515 221.225 25.705 221.485 ;
      RECT 26.235 221.225 27.425 221.485 ;
      RECT 29.825 221.225 31.015 221.485 ;
      RECT 3.705 221.625 5.755 221.885 ;
      RECT 9.015 221.625 11.065 221.885 ;
      RECT 14.325 221.625 16.375 221.885 ;
      RECT 19.635 221.625 21.685 221.885 ;
      RECT 24.945 221.625 26.995 221.885 ;
      RECT 3.725 218.71 4.015 219.03 ;
      RECT 3.725 224.5 4.015 224.82 ;
      RECT 9.035 224.5 9.325 224.82 ;
      RECT 14.345 224.5 14.635 224.82 ;
      RECT 19.655 224.5 19.945 224.82 ;
      RECT 24.965 224.5 25.255 224.82 ;
      RECT 30.275 224.5 30.565 224.82 ;
      RECT 9.035 218.71 9.325 219.03 ;
      RECT 4.565 227.055 5.075 227.315 ;
      RECT 5.605 227.055 10.205 227.315 ;
      RECT 14.345 218.71 14.635 219.03 ;
      RECT 5.175 227.455 10.995 227.715 ;
      RECT 11.525 227.455 17.345 227.715 ;
      RECT 19.655 218.71 19.945 219.03 ;
      RECT 24.965 218.71 25.255 219.03 ;
      RECT 15.185 228.255 16.915 228.515 ;
      RECT 17.445 228.255 20.825 228.515 ;
      RECT 30.275 218.71 30.565 219.03 ;
      RECT 3.275 221.225 4.465 221.485 ;
      RECT 4.335 231.15 4.625 231.47 ;
      RECT 10.255 231.15 10.545 231.47 ;
      RECT 16.175 231.15 16.465 231.47 ;
      RECT 4.315 232.925 6.365 233.185 ;
      RECT 10.235 232.925 12.285 233.185 ;
      RECT 16.155 232.925 18.205 233.185 ;
      RECT 51.645 227.855 57.465 228.115 ;
      RECT 38.085 233.325 39.275 233.585 ;
      RECT 39.805 233.325 40.995 233.585 ;
      RECT 44.005 233.325 45.195 233.585 ;
      RECT 45.725 233.325 46.915 233.585 ;
      RECT 49.925 233.325 51.115 233.585 ;
      RECT 31.455 252.61 31.745 252.93 ;
      RECT 38.725 252.61 39.015 252.93 ;
      RECT 39.285 252.61 39.575 252.93 ;
      RECT 46.555 252.61 46.845 252.93 ;
      RECT 47.115 252.61 47.405 252.93 ;
      RECT 54.385 252.61 54.675 252.93 ;
      RECT 54.945 252.61 55.235 252.93 ;
      RECT 62.215 252.61 62.505 252.93 ;
      RECT 51.645 233.325 52.835 233.585 ;
      RECT 55.845 233.325 57.035 233.585 ;
      RECT 57.565 233.325 58.755 233.585 ;
      RECT 42.165 221.225 43.355 221.485 ;
      RECT 40.895 218.71 41.185 219.03 ;
      RECT 38.905 209.51 58.48 209.77 ;
      RECT 38.535 235.78 38.825 236.1 ;
      RECT 44.455 235.78 44.745 236.1 ;
      RECT 50.375 235.78 50.665 236.1 ;
      RECT 56.295 235.78 56.585 236.1 ;
      RECT 35.585 218.71 35.875 219.03 ;
      RECT 34.405 229.455 38.845 229.715 ;
      RECT 45.295 229.455 51.115 229.715 ;
      RECT 36.425 229.855 57.035 230.115 ;
      RECT 31.545 221.225 32.735 221.485 ;
      RECT 35.585 224.5 35.875 224.82 ;
      RECT 40.895 224.5 41.185 224.82 ;
      RECT 38.535 231.15 38.825 231.47 ;
      RECT 31.455 238.03 31.745 238.35 ;
      RECT 38.725 238.03 39.015 238.35 ;
      RECT 39.285 238.03 39.575 238.35 ;
      RECT 46.555 238.03 46.845 238.35 ;
      RECT 47.115 238.03 47.405 238.35 ;
      RECT 54.385 238.03 54.675 238.35 ;
      RECT 54.945 238.03 55.235 238.35 ;
      RECT 62.215 238.03 62.505 238.35 ;
      RECT 44.455 231.15 44.745 231.47 ;
      RECT 50.375 231.15 50.665 231.47 ;
      RECT 56.295 231.15 56.585 231.47 ;
      RECT 35.135 221.225 36.325 221.485 ;
      RECT 41.735 226.655 57.895 226.915 ;
      RECT 36.855 221.225 38.045 221.485 ;
      RECT 35.565 221.625 37.615 221.885 ;
      RECT 40.875 221.625 42.925 221.885 ;
      RECT 31.455 240.36 31.745 240.68 ;
      RECT 38.725 240.36 39.015 240.68 ;
      RECT 39.285 240.36 39.575 240.68 ;
      RECT 46.555 240.36 46.845 240.68 ;
      RECT 47.115 240.36 47.405 240.68 ;
      RECT 54.385 240.36 54.675 240.68 ;
      RECT 54.945 240.36 55.235 240.68 ;
      RECT 62.215 240.36 62.505 240.68 ;
      RECT 39.805 227.055 51.545 227.315 ;
      RECT 34.405 232.925 34.735 233.185 ;
      RECT 44.435 232.925 46.485 233.185 ;
      RECT 50.355 232.925 52.405 233.185 ;
      RECT 56.275 232.925 58.325 233.185 ;
      RECT 46.185 221.625 46.515 221.885 ;
      RECT 51.035 221.625 58.485 221.885 ;
      RECT 58.605 224.08 58.895 224.4 ;
      RECT 31.455 249.49 31.745 249.81 ;
      RECT 38.725 249.49 39.015 249.81 ;
      RECT 39.285 249.49 39.575 249.81 ;
      RECT 46.555 249.49 46.845 249.81 ;
      RECT 47.115 249.49 47.405 249.81 ;
      RECT 54.385 249.49 54.675 249.81 ;
      RECT 54.945 249.49 55.235 249.81 ;
      RECT 62.215 249.49 62.505 249.81 ;
      RECT 46.185 227.455 58.915 227.715 ;
      RECT 40.445 221.225 41.635 221.485 ;
      RECT 5 33.19 56.375 33.45 ;
      RECT 6.265 33.59 31.01 33.85 ;
      RECT 9.45 33.99 50.935 34.25 ;
      RECT 10.31 34.39 45.495 34.65 ;
      RECT 11.705 34.79 26.56 35.05 ;
      RECT 14.76 35.19 40.055 35.45 ;
      RECT 15.62 35.59 34.615 35.85 ;
      RECT 17.145 35.99 25.7 36.25 ;
      RECT 20.07 36.39 29.175 36.65 ;
      RECT 20.93 36.79 23.735 37.05 ;
      RECT 1.655 38.6 31.87 38.86 ;
      RECT 6.265 39 36.32 39.26 ;
      RECT 11.705 39.4 37.18 39.66 ;
      RECT 17.145 39.8 41.63 40.06 ;
      RECT 22.585 40.2 42.49 40.46 ;
      RECT 38.905 100.7 58.48 100.96 ;
      RECT 4.14 134.99 60.985 135.25 ;
      RECT 1.655 141.2 31.87 141.46 ;
      RECT 4.14 141.6 60.985 141.86 ;
      RECT 5 142 56.375 142.26 ;
      RECT 6.265 142.4 31.01 142.66 ;
      RECT 9.45 142.8 50.935 143.06 ;
      RECT 10.31 143.2 45.495 143.46 ;
      RECT 11.705 143.6 26.56 143.86 ;
      RECT 14.76 144 40.055 144.26 ;
      RECT 15.62 144.4 34.615 144.66 ;
      RECT 17.145 144.8 25.7 145.06 ;
      RECT 20.07 145.2 29.175 145.46 ;
      RECT 20.93 145.6 23.735 145.86 ;
      RECT 1.655 147.41 31.87 147.67 ;
      RECT 6.265 147.81 36.32 148.07 ;
      RECT 11.705 148.21 37.18 148.47 ;
      RECT 17.145 148.61 41.63 148.87 ;
      RECT 22.585 149.01 42.49 149.27 ;
      RECT 4.14 26.18 60.985 26.44 ;
      RECT 1.655 32.39 31.87 32.65 ;
      RECT 4.14 32.79 60.985 33.05 ;
    LAYER met2 ;
      RECT 4.17 26.15 4.43 221.515 ;
      RECT 5.03 33.16 5.29 221.515 ;
      RECT 9.48 33.96 9.74 221.515 ;
      RECT 10.34 34.36 10.6 221.515 ;
      RECT 14.79 35.16 15.05 221.515 ;
      RECT 15.65 35.56 15.91 221.515 ;
      RECT 20.1 36.36 20.36 221.515 ;
      RECT 20.96 36.76 21.22 221.515 ;
      RECT 25.41 35.96 25.67 221.515 ;
      RECT 26.27 34.76 26.53 221.515 ;
      RECT 30.72 33.56 30.98 221.515 ;
      RECT 31.58 32.36 31.84 221.515 ;
      RECT 36.03 38.97 36.29 221.515 ;
      RECT 36.89 39.37 37.15 221.515 ;
      RECT 41.34 39.77 41.6 221.515 ;
      RECT 42.2 40.17 42.46 221.515 ;
      RECT 58.19 100.67 58.45 221.915 ;
      RECT 46.65 218.71 46.91 225.745 ;
      RECT 5.46 218.71 5.72 226.145 ;
      RECT 10.77 218.71 11.03 226.145 ;
      RECT 16.08 218.71 16.34 226.145 ;
      RECT 21.39 218.71 21.65 226.145 ;
      RECT 26.7 218.71 26.96 226.145 ;
      RECT 32.01 218.71 32.27 226.145 ;
      RECT 37.32 218.71 37.58 226.145 ;
      RECT 42.63 218.71 42.89 226.145 ;
      RECT 3.74 218.71 4 226.945 ;
      RECT 9.05 218.71 9.31 226.945 ;
      RECT 14.36 218.71 14.62 226.945 ;
      RECT 19.67 218.71 19.93 226.945 ;
      RECT 24.98 218.71 25.24 226.945 ;
      RECT 30.29 218.71 30.55 226.945 ;
      RECT 35.6 218.71 35.86 226.945 ;
      RECT 40.91 218.71 41.17 226.945 ;
      RECT 41.77 221.595 42.03 226.945 ;
      RECT 9.91 221.595 10.17 227.345 ;
      RECT 25.84 221.595 26.1 227.745 ;
      RECT 46.22 221.595 46.48 227.745 ;
      RECT 58.62 224.08 58.88 227.745 ;
      RECT 15.22 221.595 15.48 228.545 ;
      RECT 20.53 221.595 20.79 228.545 ;
      RECT 31.15 221.595 31.41 228.545 ;
      RECT 36.46 221.595 36.72 230.145 ;
      RECT 5.21 227.425 5.47 233.215 ;
      RECT 11.13 227.025 11.39 233.215 ;
      RECT 17.05 227.425 17.31 233.215 ;
      RECT 22.11 226.625 22.37 233.215 ;
      RECT 26.22 228.625 26.48 233.215 ;
      RECT 30.33 227.825 30.59 233.215 ;
      RECT 34.44 229.425 34.7 233.215 ;
      RECT 45.33 229.425 45.59 233.215 ;
      RECT 51.25 227.025 51.51 233.215 ;
      RECT 57.17 227.825 57.43 233.215 ;
      RECT 4.6 221.595 4.86 227.025 ;
      RECT 4.6 227.025 5.04 227.345 ;
      RECT 4.78 227.345 5.04 233.615 ;
      RECT 5.64 227.025 5.9 233.615 ;
      RECT 10.7 227.425 10.96 233.615 ;
      RECT 11.56 227.425 11.82 233.615 ;
      RECT 16.62 228.225 16.88 233.615 ;
      RECT 17.48 228.225 17.74 233.615 ;
      RECT 38.98 227.025 39.24 233.615 ;
      RECT 39.84 227.025 40.1 233.615 ;
      RECT 44.9 227.425 45.16 233.615 ;
      RECT 45.76 228.225 46.02 233.615 ;
      RECT 50.82 229.425 51.08 233.615 ;
      RECT 51.68 227.825 51.94 233.615 ;
      RECT 56.74 229.825 57 233.615 ;
      RECT 57.6 226.625 57.86 233.615 ;
      RECT 4.35 228.625 4.61 236.1 ;
      RECT 6.07 230.225 6.33 236.1 ;
      RECT 10.27 227.825 10.53 236.1 ;
      RECT 11.99 229.025 12.25 236.1 ;
      RECT 16.19 228.625 16.45 236.1 ;
      RECT 17.91 230.225 18.17 236.1 ;
      RECT 22.54 225.825 22.8 236.1 ;
      RECT 26.65 230.225 26.91 236.1 ;
      RECT 30.76 229.025 31.02 236.1 ;
      RECT 34.87 226.225 35.13 236.1 ;
      RECT 38.55 229.425 38.81 236.1 ;
      RECT 40.27 226.225 40.53 236.1 ;
      RECT 44.47 228.625 44.73 236.1 ;
      RECT 46.19 230.225 46.45 236.1 ;
      RECT 50.39 227.825 50.65 236.1 ;
      RECT 52.11 229.025 52.37 236.1 ;
      RECT 56.31 228.625 56.57 236.1 ;
      RECT 58.03 230.225 58.29 236.1 ;
      RECT 39.41 232.895 39.67 237.135 ;
  END
END sram5t_tile

END LIBRARY
