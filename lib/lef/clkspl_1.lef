VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO clkspl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clkspl_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1638 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.715 1.155 1.925 1.445 ;
        RECT 1.74 1.445 1.9 2 ;
        RECT 1.74 2 2.16 2.21 ;
        RECT 2 2.21 2.16 2.26 ;
        RECT 2 2.26 2.42 2.42 ;
        RECT 2.235 2.975 2.445 3.265 ;
        RECT 2.26 2.42 2.42 2.975 ;
        RECT 2.735 0.56 2.985 0.925 ;
      LAYER Metal2 ;
        RECT 1.72 1.155 1.92 1.2 ;
        RECT 1.72 1.2 2.44 1.4 ;
        RECT 1.72 1.4 1.92 1.445 ;
        RECT 2.13 2.975 2.63 3.265 ;
        RECT 2.24 0.68 2.96 0.88 ;
        RECT 2.24 0.88 2.44 1.2 ;
        RECT 2.76 0.635 2.96 0.68 ;
        RECT 2.76 0.88 2.96 0.925 ;
    END
  END A
  PIN CLK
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
  END CLK
  PIN CLKF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.775 0.56 4.025 0.925 ;
        RECT 3.795 2.875 4.005 3.305 ;
      LAYER Metal2 ;
        RECT 3.8 0.635 4 3.265 ;
    END
  END CLKF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 1.22 2.58 1.38 3.56 ;
        RECT 3.015 1.865 3.225 2.295 ;
        RECT 3.275 2.975 3.485 3.265 ;
        RECT 3.3 3.265 3.46 3.56 ;
        RECT 4.34 2.92 4.5 3.56 ;
      LAYER Metal2 ;
        RECT 3.02 1.935 3.22 2.76 ;
        RECT 3.02 2.76 3.48 2.96 ;
        RECT 3.28 2.96 3.48 3.265 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.22 0.22 1.38 0.82 ;
        RECT 2.26 0.22 2.42 1.17 ;
        RECT 2.26 1.17 2.68 1.38 ;
        RECT 2.52 1.38 2.68 1.43 ;
        RECT 4.34 0.22 4.5 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.935 1.085 1.145 1.515 ;
      RECT 1.695 0.56 1.945 0.925 ;
      RECT 1.715 2.715 1.925 3.005 ;
      RECT 1.74 2.58 1.9 2.715 ;
      RECT 1.74 3.005 1.9 3.18 ;
      RECT 2.78 2.52 3.72 2.68 ;
      RECT 2.78 2.68 2.94 3.22 ;
      RECT 3.3 0.56 3.46 1.22 ;
      RECT 3.3 1.22 3.72 1.38 ;
      RECT 3.56 1.38 3.72 2.21 ;
      RECT 3.56 2.21 3.98 2.47 ;
      RECT 3.56 2.47 3.72 2.52 ;
    LAYER Metal2 ;
      RECT 0.94 1.155 1.4 1.445 ;
      RECT 1.2 0.68 1.92 0.88 ;
      RECT 1.2 0.88 1.4 1.155 ;
      RECT 1.2 1.445 1.4 2.5 ;
      RECT 1.2 2.5 1.92 2.7 ;
      RECT 1.72 0.635 1.92 0.68 ;
      RECT 1.72 0.88 1.92 0.925 ;
      RECT 1.72 2.7 1.92 3.005 ;
    LAYER Via1 ;
      RECT 0.945 1.205 1.135 1.395 ;
      RECT 1.725 0.685 1.915 0.875 ;
      RECT 1.725 1.205 1.915 1.395 ;
      RECT 1.725 2.765 1.915 2.955 ;
      RECT 2.245 3.025 2.435 3.215 ;
      RECT 2.765 0.685 2.955 0.875 ;
      RECT 3.025 1.985 3.215 2.175 ;
      RECT 3.285 3.025 3.475 3.215 ;
      RECT 3.805 0.685 3.995 0.875 ;
      RECT 3.805 3.025 3.995 3.215 ;
  END
END clkspl_1
END LIBRARY
