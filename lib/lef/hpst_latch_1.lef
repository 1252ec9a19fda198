VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO hpst_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hpst_latch_1 0 0 ;
  SIZE 14.40 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.195 2.195 3.405 2.485 ;
        RECT 3.22 0.56 3.38 2.195 ;
        RECT 3.22 2.485 3.38 3.22 ;
        RECT 8.895 2.195 9.105 2.485 ;
        RECT 8.92 0.7 9.46 0.86 ;
        RECT 8.92 0.86 9.08 2.195 ;
        RECT 8.92 2.485 9.08 3.04 ;
        RECT 8.92 3.04 9.46 3.2 ;
        RECT 9.3 0.56 9.46 0.7 ;
        RECT 9.3 2.96 9.46 3.04 ;
        RECT 9.3 3.2 9.46 3.22 ;
      LAYER Metal2 ;
        RECT 3.05 2.195 3.55 2.485 ;
        RECT 8.9 1.98 9.1 2.7 ;
      LAYER Metal3 ;
        RECT 3.2 2.195 3.4 2.24 ;
        RECT 3.2 2.24 9.1 2.44 ;
        RECT 3.2 2.44 3.4 2.485 ;
        RECT 8.9 2.195 9.1 2.24 ;
        RECT 8.9 2.44 9.1 2.485 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 2.715 2.265 3.005 ;
        RECT 2.08 2.47 2.24 2.715 ;
        RECT 2.815 2.715 3.025 3.005 ;
        RECT 2.84 2.47 3 2.715 ;
        RECT 3.575 2.715 3.785 3.005 ;
        RECT 3.6 1.95 3.76 2.715 ;
        RECT 5.095 2.715 5.305 3.005 ;
        RECT 5.12 1.95 5.28 2.715 ;
        RECT 9.655 2.715 9.865 3.005 ;
        RECT 9.68 2.47 9.84 2.715 ;
        RECT 11.175 2.715 11.385 3.005 ;
        RECT 11.2 1.95 11.36 2.715 ;
      LAYER Metal2 ;
        RECT 1.91 2.715 2.41 3.005 ;
        RECT 2.67 2.715 3.17 3.005 ;
        RECT 3.43 2.715 3.93 3.005 ;
        RECT 4.95 2.715 5.45 3.005 ;
        RECT 9.66 2.5 9.86 3.22 ;
        RECT 11.03 2.715 11.53 3.005 ;
      LAYER Metal3 ;
        RECT 0.54 2.76 13.66 2.96 ;
        RECT 2.06 2.715 2.26 2.76 ;
        RECT 2.06 2.96 2.26 3.005 ;
        RECT 2.82 2.715 3.02 2.76 ;
        RECT 2.82 2.96 3.02 3.005 ;
        RECT 3.58 2.715 3.78 2.76 ;
        RECT 3.58 2.96 3.78 3.005 ;
        RECT 5.1 2.715 5.3 2.76 ;
        RECT 5.1 2.96 5.3 3.005 ;
        RECT 9.66 2.715 9.86 2.76 ;
        RECT 9.66 2.96 9.86 3.005 ;
        RECT 11.18 2.715 11.38 2.76 ;
        RECT 11.18 2.96 11.38 3.005 ;
    END
  END CLK
  PIN CLKF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3822 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.635 1.505 0.925 ;
        RECT 1.32 0.925 1.48 1.43 ;
        RECT 2.815 0.635 3.025 0.925 ;
        RECT 2.84 0.925 3 1.43 ;
        RECT 3.575 0.635 3.785 0.925 ;
        RECT 3.6 0.925 3.76 1.43 ;
        RECT 4.335 0.635 4.545 0.925 ;
        RECT 4.36 0.925 4.52 1.43 ;
        RECT 9.655 0.635 9.865 0.925 ;
        RECT 9.68 0.925 9.84 1.43 ;
        RECT 10.415 0.635 10.625 0.925 ;
        RECT 10.44 0.925 10.6 1.43 ;
      LAYER Metal2 ;
        RECT 1.15 0.635 1.65 0.925 ;
        RECT 2.67 0.635 3.17 0.925 ;
        RECT 3.43 0.635 3.93 0.925 ;
        RECT 4.19 0.635 4.69 0.925 ;
        RECT 9.51 0.635 10.01 0.925 ;
        RECT 10.27 0.635 10.77 0.925 ;
      LAYER Metal3 ;
        RECT 0.54 0.68 13.66 0.88 ;
        RECT 1.3 0.635 1.5 0.68 ;
        RECT 1.3 0.88 1.5 0.925 ;
        RECT 2.82 0.635 3.02 0.68 ;
        RECT 2.82 0.88 3.02 0.925 ;
        RECT 3.58 0.635 3.78 0.68 ;
        RECT 3.58 0.88 3.78 0.925 ;
        RECT 4.34 0.635 4.54 0.68 ;
        RECT 4.34 0.88 4.54 0.925 ;
        RECT 9.66 0.635 9.86 0.68 ;
        RECT 9.66 0.88 9.86 0.925 ;
        RECT 10.42 0.635 10.62 0.68 ;
        RECT 10.42 0.88 10.62 0.925 ;
    END
  END CLKF
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.955 1.155 4.165 1.445 ;
        RECT 3.98 0.56 4.14 1.155 ;
        RECT 3.98 1.445 4.14 3.04 ;
        RECT 3.98 3.04 4.545 3.2 ;
        RECT 3.98 3.2 4.14 3.22 ;
        RECT 4.335 2.975 4.545 3.04 ;
        RECT 4.335 3.2 4.545 3.265 ;
        RECT 4.715 1.155 4.925 1.445 ;
        RECT 4.74 0.56 4.9 1.155 ;
      LAYER Metal2 ;
        RECT 3.96 1.155 4.16 1.2 ;
        RECT 3.96 1.2 4.92 1.4 ;
        RECT 3.96 1.4 4.16 1.445 ;
        RECT 4.19 2.975 4.69 3.265 ;
        RECT 4.72 1.155 4.92 1.2 ;
        RECT 4.72 1.4 4.92 1.445 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
        RECT 0.18 2.58 0.34 3.56 ;
        RECT 7.02 2.58 7.18 3.56 ;
        RECT 12.34 2.58 12.5 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0.18 0.22 0.34 0.82 ;
        RECT 7.02 0.22 7.18 0.82 ;
        RECT 12.34 0.22 12.5 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.625 0.745 2.055 ;
      RECT 0.915 1.155 1.125 1.445 ;
      RECT 0.94 0.56 1.1 1.155 ;
      RECT 0.94 1.445 1.1 3.22 ;
      RECT 1.675 1.155 1.885 1.445 ;
      RECT 1.675 2.195 1.885 2.485 ;
      RECT 1.7 0.56 1.86 1.155 ;
      RECT 1.7 2.485 1.86 3.22 ;
      RECT 2.435 1.155 2.645 1.445 ;
      RECT 2.435 2.195 2.645 2.485 ;
      RECT 2.46 0.56 2.62 1.155 ;
      RECT 2.46 1.445 2.62 2.195 ;
      RECT 2.46 2.485 2.62 3.22 ;
      RECT 4.715 2.195 4.925 2.485 ;
      RECT 4.74 2.485 4.9 3.18 ;
      RECT 5.475 1.675 5.685 1.965 ;
      RECT 5.5 1.965 5.66 3.18 ;
      RECT 5.855 2.195 6.065 2.485 ;
      RECT 5.88 1.95 6.04 2.195 ;
      RECT 6.615 0.635 6.825 0.925 ;
      RECT 6.615 1.675 6.825 1.965 ;
      RECT 6.64 0.925 6.8 1.675 ;
      RECT 7.375 1.085 7.585 1.515 ;
      RECT 8.16 0.7 8.725 0.86 ;
      RECT 8.16 0.86 8.32 2.52 ;
      RECT 8.16 2.52 8.7 2.68 ;
      RECT 8.515 0.635 8.725 0.7 ;
      RECT 8.515 0.86 8.725 0.925 ;
      RECT 8.515 1.105 8.725 1.535 ;
      RECT 8.54 0.56 8.7 0.635 ;
      RECT 8.54 2.68 8.7 3.18 ;
      RECT 10.035 1.155 10.245 1.445 ;
      RECT 10.06 0.56 10.22 1.155 ;
      RECT 10.06 1.445 10.22 3.22 ;
      RECT 10.795 1.155 11.005 1.445 ;
      RECT 10.795 2.195 11.005 2.485 ;
      RECT 10.82 0.56 10.98 1.155 ;
      RECT 10.82 2.485 10.98 3.22 ;
      RECT 11.555 2.195 11.765 2.485 ;
      RECT 11.58 0.56 11.74 2.195 ;
      RECT 11.58 2.485 11.74 3.18 ;
      RECT 11.935 1.675 12.145 1.965 ;
      RECT 11.96 1.965 12.145 2 ;
      RECT 11.96 2 12.88 2.16 ;
      RECT 11.96 2.16 12.12 2.21 ;
      RECT 12.695 1.085 12.905 1.515 ;
      RECT 12.72 2.16 12.88 2.26 ;
      RECT 12.72 2.26 14.02 2.42 ;
      RECT 13.455 1.085 13.665 1.515 ;
      RECT 13.86 0.56 14.02 2.26 ;
      RECT 13.86 2.42 14.02 3.18 ;
    LAYER Metal2 ;
      RECT 0.39 1.675 0.89 1.965 ;
      RECT 0.92 1.155 1.12 1.2 ;
      RECT 0.92 1.2 1.88 1.4 ;
      RECT 0.92 1.4 1.12 1.445 ;
      RECT 1.68 1.155 1.88 1.2 ;
      RECT 1.68 1.4 1.88 1.445 ;
      RECT 1.68 2.195 1.88 2.24 ;
      RECT 1.68 2.24 2.64 2.44 ;
      RECT 1.68 2.44 1.88 2.485 ;
      RECT 2.29 1.155 2.79 1.445 ;
      RECT 2.44 2.195 2.64 2.24 ;
      RECT 2.44 2.44 2.64 2.485 ;
      RECT 4.72 2.195 5.3 2.44 ;
      RECT 4.72 2.44 4.92 2.485 ;
      RECT 5.1 1.72 5.68 1.965 ;
      RECT 5.1 1.965 5.3 2.195 ;
      RECT 5.48 1.675 5.68 1.72 ;
      RECT 5.86 2.195 6.06 2.24 ;
      RECT 5.86 2.24 7.58 2.44 ;
      RECT 5.86 2.44 6.06 2.485 ;
      RECT 6.47 1.675 6.97 1.965 ;
      RECT 6.62 0.635 6.82 0.68 ;
      RECT 6.62 0.68 8.72 0.88 ;
      RECT 6.62 0.88 6.82 0.925 ;
      RECT 7.23 1.155 7.73 1.445 ;
      RECT 7.38 1.675 7.58 2.24 ;
      RECT 8.52 0.635 8.72 0.68 ;
      RECT 8.52 0.88 8.72 0.925 ;
      RECT 8.52 1.155 8.72 1.2 ;
      RECT 8.52 1.2 12.9 1.4 ;
      RECT 8.52 1.4 8.72 1.445 ;
      RECT 10.04 1.155 10.24 1.2 ;
      RECT 10.04 1.4 10.24 1.445 ;
      RECT 10.8 1.155 11 1.2 ;
      RECT 10.8 1.4 11 1.445 ;
      RECT 10.8 2.195 11 2.24 ;
      RECT 10.8 2.24 11.76 2.44 ;
      RECT 10.8 2.44 11 2.485 ;
      RECT 11.56 2.195 11.76 2.24 ;
      RECT 11.56 2.44 11.76 2.485 ;
      RECT 11.79 1.675 12.29 1.965 ;
      RECT 12.7 1.155 12.9 1.2 ;
      RECT 12.7 1.4 12.9 1.445 ;
      RECT 13.46 0.94 13.66 1.66 ;
    LAYER Metal3 ;
      RECT 0.54 1.675 0.74 1.72 ;
      RECT 0.54 1.72 6.82 1.92 ;
      RECT 0.54 1.92 0.74 1.965 ;
      RECT 2.44 1.155 2.64 1.2 ;
      RECT 2.44 1.2 13.66 1.4 ;
      RECT 2.44 1.4 2.64 1.445 ;
      RECT 6.62 1.675 6.82 1.72 ;
      RECT 6.62 1.92 6.82 1.965 ;
      RECT 7.38 1.155 7.58 1.2 ;
      RECT 7.38 1.4 7.58 1.445 ;
      RECT 7.38 1.675 7.58 1.72 ;
      RECT 7.38 1.72 12.14 1.92 ;
      RECT 7.38 1.92 7.58 1.965 ;
      RECT 11.94 1.675 12.14 1.72 ;
      RECT 11.94 1.92 12.14 1.965 ;
      RECT 13.46 1.155 13.66 1.2 ;
      RECT 13.46 1.4 13.66 1.445 ;
    LAYER Via1 ;
      RECT 0.545 1.725 0.735 1.915 ;
      RECT 0.925 1.205 1.115 1.395 ;
      RECT 1.305 0.685 1.495 0.875 ;
      RECT 1.685 1.205 1.875 1.395 ;
      RECT 1.685 2.245 1.875 2.435 ;
      RECT 2.065 2.765 2.255 2.955 ;
      RECT 2.445 1.205 2.635 1.395 ;
      RECT 2.445 2.245 2.635 2.435 ;
      RECT 2.825 0.685 3.015 0.875 ;
      RECT 2.825 2.765 3.015 2.955 ;
      RECT 3.205 2.245 3.395 2.435 ;
      RECT 3.585 0.685 3.775 0.875 ;
      RECT 3.585 2.765 3.775 2.955 ;
      RECT 3.965 1.205 4.155 1.395 ;
      RECT 4.345 0.685 4.535 0.875 ;
      RECT 4.345 3.025 4.535 3.215 ;
      RECT 4.725 1.205 4.915 1.395 ;
      RECT 4.725 2.245 4.915 2.435 ;
      RECT 5.105 2.765 5.295 2.955 ;
      RECT 5.485 1.725 5.675 1.915 ;
      RECT 5.865 2.245 6.055 2.435 ;
      RECT 6.625 0.685 6.815 0.875 ;
      RECT 6.625 1.725 6.815 1.915 ;
      RECT 7.385 1.205 7.575 1.395 ;
      RECT 8.525 0.685 8.715 0.875 ;
      RECT 8.525 1.205 8.715 1.395 ;
      RECT 8.905 2.245 9.095 2.435 ;
      RECT 9.665 0.685 9.855 0.875 ;
      RECT 9.665 2.765 9.855 2.955 ;
      RECT 10.045 1.205 10.235 1.395 ;
      RECT 10.425 0.685 10.615 0.875 ;
      RECT 10.805 1.205 10.995 1.395 ;
      RECT 10.805 2.245 10.995 2.435 ;
      RECT 11.185 2.765 11.375 2.955 ;
      RECT 11.565 2.245 11.755 2.435 ;
      RECT 11.945 1.725 12.135 1.915 ;
      RECT 12.705 1.205 12.895 1.395 ;
      RECT 13.465 1.205 13.655 1.395 ;
    LAYER Via2 ;
      RECT 0.545 1.725 0.735 1.915 ;
      RECT 1.305 0.685 1.495 0.875 ;
      RECT 2.065 2.765 2.255 2.955 ;
      RECT 2.445 1.205 2.635 1.395 ;
      RECT 2.825 0.685 3.015 0.875 ;
      RECT 2.825 2.765 3.015 2.955 ;
      RECT 3.205 2.245 3.395 2.435 ;
      RECT 3.585 0.685 3.775 0.875 ;
      RECT 3.585 2.765 3.775 2.955 ;
      RECT 4.345 0.685 4.535 0.875 ;
      RECT 5.105 2.765 5.295 2.955 ;
      RECT 6.625 1.725 6.815 1.915 ;
      RECT 7.385 1.205 7.575 1.395 ;
      RECT 7.385 1.725 7.575 1.915 ;
      RECT 8.905 2.245 9.095 2.435 ;
      RECT 9.665 0.685 9.855 0.875 ;
      RECT 9.665 2.765 9.855 2.955 ;
      RECT 10.425 0.685 10.615 0.875 ;
      RECT 11.185 2.765 11.375 2.955 ;
      RECT 11.945 1.725 12.135 1.915 ;
      RECT 13.465 1.205 13.655 1.395 ;
  END
END hpst_latch_1
END LIBRARY
