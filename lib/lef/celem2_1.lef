VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO celem2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN celem2_1 0 0 ;
  SIZE 4.80 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 1.085 1.665 1.515 ;
        RECT 2.965 1.155 3.28 1.445 ;
      LAYER Metal2 ;
        RECT 1.46 1.155 1.66 1.2 ;
        RECT 1.46 1.2 3.22 1.4 ;
        RECT 1.46 1.4 1.66 1.445 ;
        RECT 3.02 1.155 3.22 1.2 ;
        RECT 3.02 1.4 3.22 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.975 1.605 2.185 2.035 ;
        RECT 3.535 1.605 3.745 2.035 ;
      LAYER Metal2 ;
        RECT 1.98 1.675 2.18 1.72 ;
        RECT 1.98 1.72 3.74 1.92 ;
        RECT 1.98 1.92 2.18 1.965 ;
        RECT 3.54 1.675 3.74 1.72 ;
        RECT 3.54 1.92 3.74 1.965 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 1.155 1.145 1.445 ;
        RECT 0.96 1.445 1.12 2.26 ;
        RECT 0.96 2.26 2.16 2.42 ;
        RECT 2 2.42 2.16 2.78 ;
        RECT 2 2.78 2.42 2.94 ;
        RECT 2.215 0.56 2.465 0.925 ;
        RECT 2.26 2.94 2.42 3.22 ;
      LAYER Metal2 ;
        RECT 0.94 0.68 2.44 0.88 ;
        RECT 0.94 0.88 1.14 1.445 ;
        RECT 2.24 0.635 2.44 0.68 ;
        RECT 2.24 0.88 2.44 0.925 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1.22 2.96 1.38 3.56 ;
        RECT 3.3 2.96 3.46 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.22 0.22 1.38 0.82 ;
        RECT 3.3 0.22 3.46 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.415 2.195 0.625 2.485 ;
      RECT 0.44 0.7 0.86 0.86 ;
      RECT 0.44 0.86 0.6 2.195 ;
      RECT 0.44 2.485 0.6 2.78 ;
      RECT 0.44 2.78 0.86 2.94 ;
      RECT 0.7 0.56 0.86 0.7 ;
      RECT 0.7 2.94 0.86 3.22 ;
      RECT 2.495 2.195 2.705 2.485 ;
      RECT 2.52 1.95 2.68 2.195 ;
      RECT 2.71 2.96 3.01 3.265 ;
      RECT 2.735 0.56 2.985 0.925 ;
      RECT 3.75 2.96 4.05 3.265 ;
      RECT 3.775 0.56 4.025 0.925 ;
    LAYER Metal2 ;
      RECT 0.42 2.195 0.62 2.24 ;
      RECT 0.42 2.24 2.7 2.44 ;
      RECT 0.42 2.44 0.62 2.485 ;
      RECT 2.5 2.195 2.7 2.24 ;
      RECT 2.5 2.44 2.7 2.485 ;
      RECT 2.76 0.635 2.96 0.68 ;
      RECT 2.76 0.68 4 0.88 ;
      RECT 2.76 0.88 2.96 0.925 ;
      RECT 2.76 2.975 2.96 3.02 ;
      RECT 2.76 3.02 4 3.22 ;
      RECT 2.76 3.22 2.96 3.265 ;
      RECT 3.8 0.635 4 0.68 ;
      RECT 3.8 0.88 4 0.925 ;
      RECT 3.8 2.975 4 3.02 ;
      RECT 3.8 3.22 4 3.265 ;
    LAYER Via1 ;
      RECT 0.425 2.245 0.615 2.435 ;
      RECT 0.945 1.205 1.135 1.395 ;
      RECT 1.465 1.205 1.655 1.395 ;
      RECT 1.985 1.725 2.175 1.915 ;
      RECT 2.245 0.685 2.435 0.875 ;
      RECT 2.505 2.245 2.695 2.435 ;
      RECT 2.765 0.685 2.955 0.875 ;
      RECT 2.765 3.025 2.955 3.215 ;
      RECT 3.025 1.205 3.215 1.395 ;
      RECT 3.545 1.725 3.735 1.915 ;
      RECT 3.805 0.685 3.995 0.875 ;
      RECT 3.805 3.025 3.995 3.215 ;
  END
END celem2_1
END LIBRARY
