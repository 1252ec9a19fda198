VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dice_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dice_latch_1 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.84 1.17 3 1.22 ;
        RECT 2.84 1.22 3.76 1.38 ;
        RECT 2.84 1.38 3 1.43 ;
        RECT 3.6 1.17 3.76 1.22 ;
        RECT 3.6 1.38 3.76 1.43 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 2.715 2.265 3.005 ;
        RECT 2.08 1.95 2.24 2.715 ;
    END
  END CLK
  PIN CLKF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 0.635 2.265 0.925 ;
        RECT 2.08 0.925 2.24 1.43 ;
    END
  END CLKF
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.56 0.34 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.085 0.745 1.515 ;
      RECT 1.295 2.715 1.505 3.005 ;
      RECT 1.32 1.95 1.48 2.715 ;
      RECT 1.675 1.155 1.885 1.445 ;
      RECT 1.675 2.195 1.885 2.485 ;
      RECT 1.7 0.56 1.86 1.155 ;
      RECT 1.7 2.485 1.86 3.22 ;
      RECT 2.46 0.56 2.62 0.7 ;
      RECT 2.46 0.7 3.025 0.86 ;
      RECT 2.46 0.86 2.62 3.04 ;
      RECT 2.46 3.04 3.025 3.2 ;
      RECT 2.46 3.2 2.62 3.22 ;
      RECT 2.815 0.635 3.025 0.7 ;
      RECT 2.815 0.86 3.025 0.925 ;
      RECT 2.815 2.975 3.025 3.04 ;
      RECT 2.815 3.2 3.025 3.265 ;
      RECT 3.575 0.635 3.785 0.7 ;
      RECT 3.575 0.7 4.14 0.86 ;
      RECT 3.575 0.86 3.785 0.925 ;
      RECT 3.575 2.975 3.785 3.04 ;
      RECT 3.575 3.04 4.14 3.2 ;
      RECT 3.575 3.2 3.785 3.265 ;
      RECT 3.98 0.56 4.14 0.7 ;
      RECT 3.98 2.96 4.14 3.04 ;
      RECT 3.98 3.2 4.14 3.22 ;
      RECT 4.335 0.635 4.545 0.925 ;
      RECT 4.335 2.715 4.545 3.005 ;
      RECT 4.36 0.925 4.52 1.43 ;
      RECT 4.36 1.95 4.52 2.715 ;
      RECT 4.715 1.155 4.925 1.445 ;
      RECT 4.715 2.195 4.925 2.26 ;
      RECT 4.715 2.26 5.28 2.42 ;
      RECT 4.715 2.42 4.925 2.485 ;
      RECT 4.74 0.56 4.9 1.155 ;
      RECT 4.74 2.485 4.9 3.22 ;
      RECT 5.12 1.17 5.28 1.22 ;
      RECT 5.12 1.22 6.42 1.38 ;
      RECT 5.12 1.38 5.28 1.43 ;
      RECT 5.12 2 6.04 2.16 ;
      RECT 5.12 2.16 5.28 2.26 ;
      RECT 5.855 2.975 6.065 3.04 ;
      RECT 5.855 3.04 6.42 3.2 ;
      RECT 5.855 3.2 6.065 3.265 ;
      RECT 5.88 1.95 6.04 2 ;
      RECT 5.88 2.16 6.04 2.21 ;
      RECT 6.235 2.195 6.445 2.485 ;
      RECT 6.26 0.56 6.42 1.22 ;
      RECT 6.26 1.38 6.42 2.195 ;
      RECT 6.26 2.96 6.42 3.04 ;
      RECT 6.26 3.2 6.42 3.22 ;
      RECT 6.615 0.635 6.825 0.925 ;
      RECT 6.615 2.715 6.825 3.005 ;
      RECT 6.64 0.925 6.8 1.43 ;
      RECT 6.64 1.95 6.8 2.715 ;
      RECT 7.02 0.56 7.18 0.7 ;
      RECT 7.02 0.7 7.585 0.86 ;
      RECT 7.02 0.86 7.18 3.04 ;
      RECT 7.02 3.04 7.585 3.2 ;
      RECT 7.02 3.2 7.18 3.22 ;
      RECT 7.375 0.635 7.585 0.7 ;
      RECT 7.375 0.86 7.585 0.925 ;
      RECT 7.375 2.975 7.585 3.04 ;
      RECT 7.375 3.2 7.585 3.265 ;
      RECT 7.4 1.17 7.56 1.22 ;
      RECT 7.4 1.22 8.345 1.38 ;
      RECT 7.4 1.38 7.56 1.43 ;
      RECT 8.135 0.635 8.345 0.7 ;
      RECT 8.135 0.7 8.7 0.86 ;
      RECT 8.135 0.86 8.345 0.925 ;
      RECT 8.135 1.155 8.345 1.22 ;
      RECT 8.135 1.38 8.345 1.445 ;
      RECT 8.135 2.975 8.345 3.04 ;
      RECT 8.135 3.04 8.7 3.2 ;
      RECT 8.135 3.2 8.345 3.265 ;
      RECT 8.54 0.56 8.7 0.7 ;
      RECT 8.54 2.96 8.7 3.04 ;
      RECT 8.54 3.2 8.7 3.22 ;
      RECT 8.895 0.635 9.105 0.925 ;
      RECT 8.895 2.715 9.105 3.005 ;
      RECT 8.92 0.925 9.08 1.43 ;
      RECT 8.92 1.95 9.08 2.715 ;
      RECT 9.3 0.56 9.46 0.7 ;
      RECT 9.3 0.7 9.84 0.86 ;
      RECT 9.3 2.96 9.46 3.04 ;
      RECT 9.3 3.04 9.865 3.2 ;
      RECT 9.3 3.2 9.46 3.22 ;
      RECT 9.655 0.86 9.84 0.895 ;
      RECT 9.655 0.895 9.865 1.185 ;
      RECT 9.655 1.605 9.865 2.035 ;
      RECT 9.655 2.975 9.865 3.04 ;
      RECT 9.655 3.2 9.865 3.265 ;
    LAYER Metal2 ;
      RECT 0.54 1.155 0.74 1.2 ;
      RECT 0.54 1.2 2.64 1.4 ;
      RECT 0.54 1.4 0.74 1.445 ;
      RECT 0.92 2.195 1.12 2.715 ;
      RECT 0.92 2.715 1.5 2.96 ;
      RECT 1.3 2.96 1.5 3.005 ;
      RECT 1.68 1.155 1.88 1.2 ;
      RECT 1.68 1.4 1.88 1.445 ;
      RECT 1.68 1.675 1.88 2.485 ;
      RECT 1.91 0.635 2.41 0.925 ;
      RECT 1.91 2.715 2.41 3.005 ;
      RECT 2.44 1.4 2.64 2.24 ;
      RECT 2.44 2.24 4.92 2.44 ;
      RECT 2.82 0.635 3.02 0.68 ;
      RECT 2.82 0.68 3.78 0.88 ;
      RECT 2.82 0.88 3.02 0.925 ;
      RECT 2.82 2.975 3.02 3.02 ;
      RECT 2.82 3.02 3.78 3.22 ;
      RECT 2.82 3.22 3.02 3.265 ;
      RECT 3.58 0.635 3.78 0.68 ;
      RECT 3.58 0.88 3.78 1.445 ;
      RECT 3.58 2.975 3.78 3.02 ;
      RECT 3.58 3.22 3.78 3.265 ;
      RECT 4.19 0.635 4.69 0.925 ;
      RECT 4.19 2.715 4.69 3.005 ;
      RECT 4.34 1.2 4.92 1.445 ;
      RECT 4.34 1.445 4.54 1.965 ;
      RECT 4.72 1.155 4.92 1.2 ;
      RECT 4.72 2.195 4.92 2.24 ;
      RECT 4.72 2.44 4.92 2.485 ;
      RECT 5.48 1.72 6.06 1.92 ;
      RECT 5.48 1.92 5.68 2.975 ;
      RECT 5.48 2.975 6.06 3.22 ;
      RECT 5.86 1.46 7.58 1.66 ;
      RECT 5.86 1.66 6.06 1.72 ;
      RECT 5.86 3.22 6.06 3.265 ;
      RECT 6.09 2.195 6.59 2.485 ;
      RECT 6.47 2.715 6.97 3.005 ;
      RECT 6.62 0.42 6.82 1.14 ;
      RECT 7.38 0.635 7.58 0.68 ;
      RECT 7.38 0.68 8.34 0.88 ;
      RECT 7.38 0.88 7.58 0.925 ;
      RECT 7.38 1.66 7.58 1.98 ;
      RECT 7.38 1.98 8.72 2.18 ;
      RECT 7.38 2.975 7.58 3.02 ;
      RECT 7.38 3.02 8.34 3.22 ;
      RECT 7.38 3.22 7.58 3.265 ;
      RECT 7.99 1.155 8.49 1.445 ;
      RECT 8.14 0.635 8.34 0.68 ;
      RECT 8.14 0.88 8.34 0.925 ;
      RECT 8.14 2.975 8.34 3.02 ;
      RECT 8.14 3.22 8.34 3.265 ;
      RECT 8.52 1.72 9.1 1.92 ;
      RECT 8.52 1.92 8.72 1.98 ;
      RECT 8.75 0.635 9.25 0.925 ;
      RECT 8.9 1.2 9.86 1.4 ;
      RECT 8.9 1.4 9.1 1.72 ;
      RECT 8.9 2.5 9.1 3.22 ;
      RECT 9.51 1.675 10.01 1.965 ;
      RECT 9.66 0.895 9.86 1.2 ;
      RECT 9.66 2.195 9.86 3.265 ;
    LAYER Metal3 ;
      RECT 0.54 0.68 9.86 0.88 ;
      RECT 0.54 2.76 9.86 2.96 ;
      RECT 0.92 2.195 1.12 2.24 ;
      RECT 0.92 2.24 5.68 2.44 ;
      RECT 0.92 2.44 1.12 2.485 ;
      RECT 1.68 1.675 1.88 1.72 ;
      RECT 1.68 1.72 9.86 1.92 ;
      RECT 1.68 1.92 1.88 1.965 ;
      RECT 2.06 0.635 2.26 0.68 ;
      RECT 2.06 0.88 2.26 0.925 ;
      RECT 2.06 2.715 2.26 2.76 ;
      RECT 2.06 2.96 2.26 3.005 ;
      RECT 3.58 1.155 3.78 1.2 ;
      RECT 3.58 1.2 8.34 1.4 ;
      RECT 3.58 1.4 3.78 1.445 ;
      RECT 4.34 0.635 4.54 0.68 ;
      RECT 4.34 0.88 4.54 0.925 ;
      RECT 4.34 1.675 4.54 1.72 ;
      RECT 4.34 1.92 4.54 1.965 ;
      RECT 4.34 2.715 4.54 2.76 ;
      RECT 4.34 2.96 4.54 3.005 ;
      RECT 5.48 2.195 5.68 2.24 ;
      RECT 5.48 2.44 5.68 2.485 ;
      RECT 6.24 2.195 6.44 2.24 ;
      RECT 6.24 2.24 9.86 2.44 ;
      RECT 6.24 2.44 6.44 2.485 ;
      RECT 6.62 0.635 6.82 0.68 ;
      RECT 6.62 0.88 6.82 0.925 ;
      RECT 6.62 2.715 6.82 2.76 ;
      RECT 6.62 2.96 6.82 3.005 ;
      RECT 8.14 1.155 8.34 1.2 ;
      RECT 8.14 1.4 8.34 1.445 ;
      RECT 8.9 0.635 9.1 0.68 ;
      RECT 8.9 0.88 9.1 0.925 ;
      RECT 8.9 2.715 9.1 2.76 ;
      RECT 8.9 2.96 9.1 3.005 ;
      RECT 9.66 1.675 9.86 1.72 ;
      RECT 9.66 1.92 9.86 1.965 ;
      RECT 9.66 2.195 9.86 2.24 ;
      RECT 9.66 2.44 9.86 2.485 ;
  END
END dice_latch_1
END LIBRARY
