VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO tspc_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dff_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1638 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.535 1.605 3.745 2.035 ;
      LAYER Metal2 ;
        RECT 3.35 1.675 3.85 1.965 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.975 1.155 2.185 1.22 ;
        RECT 1.975 1.22 2.965 1.38 ;
        RECT 1.975 1.38 2.185 1.445 ;
        RECT 2.755 1.155 2.965 1.22 ;
        RECT 2.755 1.38 2.965 1.445 ;
        RECT 4.005 1.675 4.32 1.965 ;
      LAYER Metal2 ;
        RECT 1.83 1.155 2.33 1.445 ;
        RECT 2.76 1.155 2.96 1.2 ;
        RECT 2.76 1.2 4.26 1.4 ;
        RECT 2.76 1.4 2.96 1.445 ;
        RECT 4.06 1.4 4.26 1.965 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.44 0.96 0.86 1.12 ;
        RECT 0.44 1.12 0.6 2.52 ;
        RECT 0.44 2.52 0.86 2.68 ;
        RECT 0.7 0.56 0.86 0.96 ;
        RECT 0.7 2.68 0.86 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 1.22 2.58 1.38 3.56 ;
        RECT 3.3 2.58 3.46 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.22 0.22 1.38 0.82 ;
        RECT 3.3 0.22 3.46 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.935 1.345 1.145 1.775 ;
      RECT 1.455 1.865 1.665 2.295 ;
      RECT 1.715 2.975 1.925 3.265 ;
      RECT 1.74 2.58 1.9 2.975 ;
      RECT 2.215 0.56 2.465 0.925 ;
      RECT 2.735 0.56 2.985 0.925 ;
      RECT 2.755 2.455 2.965 2.745 ;
      RECT 2.78 2.745 2.94 3.18 ;
      RECT 3.82 0.56 3.98 1.22 ;
      RECT 3.82 1.22 4.76 1.38 ;
      RECT 4.295 0.56 4.545 0.925 ;
      RECT 4.34 1.17 4.5 1.22 ;
      RECT 4.34 1.38 4.76 1.43 ;
      RECT 4.34 2.52 4.76 2.68 ;
      RECT 4.34 2.68 4.5 3.18 ;
      RECT 4.6 1.43 4.76 2.52 ;
      RECT 4.86 0.56 5.02 0.7 ;
      RECT 4.86 0.7 5.28 0.86 ;
      RECT 5.095 2.455 5.305 2.745 ;
      RECT 5.12 0.86 5.28 2.455 ;
    LAYER Metal2 ;
      RECT 0.94 1.2 1.4 1.4 ;
      RECT 0.94 1.4 1.14 2.5 ;
      RECT 0.94 2.5 1.4 2.7 ;
      RECT 1.2 0.68 2.44 0.88 ;
      RECT 1.2 0.88 1.4 1.2 ;
      RECT 1.2 2.7 1.4 3.02 ;
      RECT 1.2 3.02 1.92 3.22 ;
      RECT 1.46 1.935 1.66 1.98 ;
      RECT 1.46 1.98 1.92 2.225 ;
      RECT 1.72 2.225 1.92 2.5 ;
      RECT 1.72 2.5 5.3 2.7 ;
      RECT 1.72 2.975 1.92 3.02 ;
      RECT 1.72 3.22 1.92 3.265 ;
      RECT 2.24 0.635 2.44 0.68 ;
      RECT 2.24 0.88 2.44 0.925 ;
      RECT 2.76 0.635 2.96 0.68 ;
      RECT 2.76 0.68 4.52 0.88 ;
      RECT 2.76 0.88 2.96 0.925 ;
      RECT 2.76 2.455 2.96 2.5 ;
      RECT 2.76 2.7 2.96 2.745 ;
      RECT 4.32 0.635 4.52 0.68 ;
      RECT 4.32 0.88 4.52 0.925 ;
      RECT 5.1 2.455 5.3 2.5 ;
      RECT 5.1 2.7 5.3 2.745 ;
    LAYER Via1 ;
      RECT 0.945 1.465 1.135 1.655 ;
      RECT 1.465 1.985 1.655 2.175 ;
      RECT 1.725 3.025 1.915 3.215 ;
      RECT 1.985 1.205 2.175 1.395 ;
      RECT 2.245 0.685 2.435 0.875 ;
      RECT 2.765 0.685 2.955 0.875 ;
      RECT 2.765 1.205 2.955 1.395 ;
      RECT 2.765 2.505 2.955 2.695 ;
      RECT 3.545 1.725 3.735 1.915 ;
      RECT 4.065 1.725 4.255 1.915 ;
      RECT 4.325 0.685 4.515 0.875 ;
      RECT 5.105 2.505 5.295 2.695 ;
  END
END tspc_dff_1
END LIBRARY
