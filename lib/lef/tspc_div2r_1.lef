VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO tspc_div2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_div2r_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.445 1.415 2.76 1.705 ;
        RECT 4.055 1.085 4.265 1.515 ;
      LAYER Metal2 ;
        RECT 2.5 1.415 2.7 1.46 ;
        RECT 2.5 1.46 3.22 1.66 ;
        RECT 2.5 1.66 2.7 1.705 ;
        RECT 3.02 1.2 4.26 1.4 ;
        RECT 3.02 1.4 3.22 1.46 ;
        RECT 4.06 1.155 4.26 1.2 ;
        RECT 4.06 1.4 4.26 1.445 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 1.605 1.665 2.035 ;
        RECT 4.525 1.675 4.84 1.965 ;
      LAYER Metal2 ;
        RECT 1.46 1.675 1.66 1.98 ;
        RECT 1.46 1.98 4 2.18 ;
        RECT 3.8 1.72 4.78 1.92 ;
        RECT 3.8 1.92 4 1.98 ;
        RECT 4.58 1.675 4.78 1.72 ;
        RECT 4.58 1.92 4.78 1.965 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.44 0.7 0.86 0.86 ;
        RECT 0.44 0.86 0.6 2.52 ;
        RECT 0.44 2.52 0.86 2.68 ;
        RECT 0.7 0.56 0.86 0.7 ;
        RECT 0.7 2.68 0.86 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 1.22 2.58 1.38 3.56 ;
        RECT 2.26 2.58 2.42 3.56 ;
        RECT 4.86 2.58 5.02 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 1.22 0.22 1.38 0.82 ;
        RECT 4.34 0.22 4.5 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.935 1.605 1.145 2.035 ;
      RECT 1.715 2.715 1.925 3.005 ;
      RECT 1.74 2.58 1.9 2.715 ;
      RECT 1.74 3.005 1.9 3.18 ;
      RECT 2 1.95 2.16 2 ;
      RECT 2 2 3.2 2.16 ;
      RECT 2 2.16 2.16 2.21 ;
      RECT 2.235 0.895 2.965 0.925 ;
      RECT 2.235 0.925 2.68 1.12 ;
      RECT 2.235 1.12 2.445 1.185 ;
      RECT 2.52 0.7 2.965 0.895 ;
      RECT 2.755 0.635 2.965 0.7 ;
      RECT 2.78 0.56 2.94 0.635 ;
      RECT 2.78 2.52 3.2 2.68 ;
      RECT 2.78 2.68 2.94 3.18 ;
      RECT 3.04 1.22 3.46 1.38 ;
      RECT 3.04 1.38 3.2 2 ;
      RECT 3.04 2.16 3.2 2.52 ;
      RECT 3.3 0.56 3.46 1.22 ;
      RECT 3.56 1.95 3.72 2 ;
      RECT 3.56 2 4.24 2.16 ;
      RECT 3.56 2.16 3.72 2.21 ;
      RECT 3.795 2.715 4.005 3.005 ;
      RECT 3.82 2.58 3.98 2.715 ;
      RECT 3.82 3.005 3.98 3.18 ;
      RECT 4.08 2.16 4.24 2.195 ;
      RECT 4.08 2.195 4.525 2.42 ;
      RECT 4.315 2.42 4.525 2.485 ;
      RECT 4.34 2.485 4.5 3.18 ;
      RECT 5.045 1.155 5.36 1.445 ;
      RECT 5.335 0.56 5.585 0.925 ;
      RECT 5.355 2.715 5.565 3.005 ;
      RECT 5.38 2.58 5.54 2.715 ;
      RECT 5.38 3.005 5.54 3.18 ;
    LAYER Metal2 ;
      RECT 0.68 0.94 2.44 1.14 ;
      RECT 0.68 1.14 0.88 1.675 ;
      RECT 0.68 1.675 1.14 1.92 ;
      RECT 0.94 1.92 1.14 2.5 ;
      RECT 0.94 2.5 1.92 2.7 ;
      RECT 1.72 2.7 1.92 3.005 ;
      RECT 2.24 0.895 2.44 0.94 ;
      RECT 2.24 1.14 2.44 1.185 ;
      RECT 2.76 0.635 2.96 0.68 ;
      RECT 2.76 0.68 3.74 0.88 ;
      RECT 2.76 0.88 2.96 0.925 ;
      RECT 3.54 0.42 4.78 0.62 ;
      RECT 3.54 0.62 3.74 0.68 ;
      RECT 3.8 2.715 4 2.76 ;
      RECT 3.8 2.76 5.56 2.96 ;
      RECT 3.8 2.96 4 3.005 ;
      RECT 4.32 2.195 4.52 2.24 ;
      RECT 4.32 2.24 5.3 2.44 ;
      RECT 4.32 2.44 4.52 2.485 ;
      RECT 4.58 0.62 4.78 1.2 ;
      RECT 4.58 1.2 5.3 1.4 ;
      RECT 5.1 1.155 5.3 1.2 ;
      RECT 5.1 1.4 5.3 1.445 ;
      RECT 5.1 1.72 5.82 1.92 ;
      RECT 5.1 1.92 5.3 2.24 ;
      RECT 5.36 0.635 5.56 0.68 ;
      RECT 5.36 0.68 5.82 0.925 ;
      RECT 5.36 2.715 5.56 2.76 ;
      RECT 5.36 2.96 5.56 3.005 ;
      RECT 5.62 0.925 5.82 1.72 ;
    LAYER Via1 ;
      RECT 0.945 1.725 1.135 1.915 ;
      RECT 1.465 1.725 1.655 1.915 ;
      RECT 1.725 2.765 1.915 2.955 ;
      RECT 2.245 0.945 2.435 1.135 ;
      RECT 2.505 1.465 2.695 1.655 ;
      RECT 2.765 0.685 2.955 0.875 ;
      RECT 3.805 2.765 3.995 2.955 ;
      RECT 4.065 1.205 4.255 1.395 ;
      RECT 4.325 2.245 4.515 2.435 ;
      RECT 4.585 1.725 4.775 1.915 ;
      RECT 5.105 1.205 5.295 1.395 ;
      RECT 5.365 0.685 5.555 0.875 ;
      RECT 5.365 2.765 5.555 2.955 ;
  END
END tspc_div2r_1
END LIBRARY
