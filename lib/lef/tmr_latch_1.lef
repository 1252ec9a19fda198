VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO tmr_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tmr_latch_1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.955 2.195 4.165 2.485 ;
        RECT 3.98 0.56 4.14 2.195 ;
        RECT 3.98 2.485 4.14 3.22 ;
        RECT 8.16 0.7 8.7 0.86 ;
        RECT 8.16 0.86 8.32 2.26 ;
        RECT 8.16 2.26 8.725 2.42 ;
        RECT 8.515 2.195 8.725 2.26 ;
        RECT 8.515 2.42 8.725 2.485 ;
        RECT 8.54 0.56 8.7 0.7 ;
        RECT 8.54 2.485 8.7 3.22 ;
      LAYER Metal2 ;
        RECT 3.81 2.195 4.31 2.485 ;
        RECT 8.37 2.195 8.87 2.485 ;
      LAYER Metal3 ;
        RECT 3.96 2.195 4.16 2.24 ;
        RECT 3.96 2.24 8.72 2.44 ;
        RECT 3.96 2.44 4.16 2.485 ;
        RECT 8.52 2.195 8.72 2.24 ;
        RECT 8.52 2.44 8.72 2.485 ;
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
        RECT 2.08 1.95 2.24 2.715 ;
        RECT 3.575 2.715 3.785 3.005 ;
        RECT 3.6 1.95 3.76 2.715 ;
        RECT 4.335 2.715 4.545 3.005 ;
        RECT 4.36 1.95 4.52 2.715 ;
        RECT 5.855 2.715 6.065 3.005 ;
        RECT 5.88 1.95 6.04 2.715 ;
        RECT 8.895 2.715 9.105 3.005 ;
        RECT 8.92 1.95 9.08 2.715 ;
        RECT 10.415 2.715 10.625 3.005 ;
        RECT 10.44 1.95 10.6 2.715 ;
      LAYER Metal2 ;
        RECT 1.91 2.715 2.41 3.005 ;
        RECT 3.43 2.715 3.93 3.005 ;
        RECT 4.19 2.715 4.69 3.005 ;
        RECT 5.71 2.715 6.21 3.005 ;
        RECT 8.75 2.715 9.25 3.005 ;
        RECT 10.27 2.715 10.77 3.005 ;
      LAYER Metal3 ;
        RECT 0.54 2.76 17.46 2.96 ;
        RECT 2.06 2.715 2.26 2.76 ;
        RECT 2.06 2.96 2.26 3.005 ;
        RECT 3.58 2.715 3.78 2.76 ;
        RECT 3.58 2.96 3.78 3.005 ;
        RECT 4.34 2.715 4.54 2.76 ;
        RECT 4.34 2.96 4.54 3.005 ;
        RECT 5.86 2.715 6.06 2.76 ;
        RECT 5.86 2.96 6.06 3.005 ;
        RECT 8.9 2.715 9.1 2.76 ;
        RECT 8.9 2.96 9.1 3.005 ;
        RECT 10.42 2.715 10.62 2.76 ;
        RECT 10.42 2.96 10.62 3.005 ;
    END
  END CLK
  PIN CLKF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4914 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.815 0.635 3.025 0.925 ;
        RECT 2.84 0.925 3 1.43 ;
        RECT 3.575 0.635 3.785 0.925 ;
        RECT 3.6 0.925 3.76 1.43 ;
        RECT 4.335 0.635 4.545 0.925 ;
        RECT 4.36 0.925 4.52 1.43 ;
        RECT 5.095 0.635 5.305 0.925 ;
        RECT 5.12 0.925 5.28 1.43 ;
        RECT 8.895 0.635 9.105 0.925 ;
        RECT 8.92 0.925 9.08 1.43 ;
        RECT 9.655 0.635 9.865 0.925 ;
        RECT 9.68 0.925 9.84 1.43 ;
      LAYER Metal2 ;
        RECT 2.67 0.635 3.17 0.925 ;
        RECT 3.43 0.635 3.93 0.925 ;
        RECT 4.19 0.635 4.69 0.925 ;
        RECT 4.95 0.635 5.45 0.925 ;
        RECT 8.75 0.635 9.25 0.925 ;
        RECT 9.51 0.635 10.01 0.925 ;
      LAYER Metal3 ;
        RECT 0.54 0.68 17.46 0.88 ;
        RECT 2.82 0.635 3.02 0.68 ;
        RECT 2.82 0.88 3.02 0.925 ;
        RECT 3.58 0.635 3.78 0.68 ;
        RECT 3.58 0.88 3.78 0.925 ;
        RECT 4.34 0.635 4.54 0.68 ;
        RECT 4.34 0.88 4.54 0.925 ;
        RECT 5.1 0.635 5.3 0.68 ;
        RECT 5.1 0.88 5.3 0.925 ;
        RECT 8.9 0.635 9.1 0.68 ;
        RECT 8.9 0.88 9.1 0.925 ;
        RECT 9.66 0.635 9.86 0.68 ;
        RECT 9.66 0.88 9.86 0.925 ;
    END
  END CLKF
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.66 0.56 17.82 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 0.94 2.58 1.1 3.56 ;
        RECT 7.02 2.58 7.18 3.56 ;
        RECT 11.58 2.58 11.74 3.56 ;
        RECT 13.86 2.58 14.02 3.56 ;
        RECT 16.9 2.58 17.06 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 0.94 0.22 1.1 0.82 ;
        RECT 7.02 0.22 7.18 0.82 ;
        RECT 11.58 0.22 11.74 0.82 ;
        RECT 13.86 0.22 14.02 0.82 ;
        RECT 16.9 0.22 17.06 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.56 0.34 1.74 ;
      RECT 0.18 1.74 1.48 1.9 ;
      RECT 0.18 1.9 0.34 3.18 ;
      RECT 0.535 1.085 0.745 1.515 ;
      RECT 1.32 1.69 1.48 1.74 ;
      RECT 1.32 1.9 1.48 1.95 ;
      RECT 1.675 2.195 1.885 2.485 ;
      RECT 1.7 2.485 1.86 3.18 ;
      RECT 2.435 1.155 2.645 1.445 ;
      RECT 2.435 2.195 2.645 2.485 ;
      RECT 2.46 0.56 2.62 1.155 ;
      RECT 2.46 2.485 2.62 3.18 ;
      RECT 3.195 1.155 3.405 1.445 ;
      RECT 3.22 0.56 3.38 1.155 ;
      RECT 3.22 1.445 3.38 3.22 ;
      RECT 4.715 1.155 4.925 1.445 ;
      RECT 4.74 0.56 4.9 1.155 ;
      RECT 4.74 1.445 4.9 3.22 ;
      RECT 5.475 1.155 5.685 1.445 ;
      RECT 5.475 2.195 5.685 2.485 ;
      RECT 5.5 0.56 5.66 1.155 ;
      RECT 5.5 2.485 5.66 3.18 ;
      RECT 6.235 2.195 6.445 2.485 ;
      RECT 6.26 2.485 6.42 3.18 ;
      RECT 6.64 1.69 6.8 1.74 ;
      RECT 6.64 1.74 7.94 1.9 ;
      RECT 6.64 1.9 6.8 1.95 ;
      RECT 7.375 1.085 7.585 1.515 ;
      RECT 7.78 0.56 7.94 1.74 ;
      RECT 7.78 1.9 7.94 3.18 ;
      RECT 9.275 1.155 9.485 1.445 ;
      RECT 9.3 0.56 9.46 1.155 ;
      RECT 9.3 1.445 9.46 3.22 ;
      RECT 10.035 1.155 10.245 1.445 ;
      RECT 10.035 2.195 10.245 2.485 ;
      RECT 10.06 0.56 10.22 1.155 ;
      RECT 10.06 2.485 10.22 3.18 ;
      RECT 10.795 2.195 11.005 2.485 ;
      RECT 10.82 2.485 10.98 3.18 ;
      RECT 11.2 1.95 11.36 2 ;
      RECT 11.2 2 12.12 2.16 ;
      RECT 11.2 2.16 11.36 2.21 ;
      RECT 11.935 1.085 12.145 1.515 ;
      RECT 11.96 2.16 12.12 2.26 ;
      RECT 11.96 2.26 12.5 2.42 ;
      RECT 12.34 0.56 12.5 0.96 ;
      RECT 12.34 0.96 12.88 1.12 ;
      RECT 12.34 2.42 12.5 2.52 ;
      RECT 12.34 2.52 12.88 2.68 ;
      RECT 12.34 2.68 12.5 3.18 ;
      RECT 12.72 1.12 12.88 2.52 ;
      RECT 13.075 1.085 13.285 1.515 ;
      RECT 13.075 2.455 13.285 2.745 ;
      RECT 13.1 0.56 13.26 0.7 ;
      RECT 13.1 0.7 13.64 0.86 ;
      RECT 13.1 2.745 13.26 3.18 ;
      RECT 13.48 0.86 13.64 1.22 ;
      RECT 13.48 1.22 14.4 1.38 ;
      RECT 14.215 1.605 14.425 2.035 ;
      RECT 14.24 0.7 14.78 0.86 ;
      RECT 14.24 0.86 14.4 1.22 ;
      RECT 14.595 2.455 14.805 2.745 ;
      RECT 14.62 0.56 14.78 0.7 ;
      RECT 14.62 2.745 14.78 3.18 ;
      RECT 14.975 0.635 15.185 0.925 ;
      RECT 15 0.925 15.16 1.43 ;
      RECT 15.38 0.56 15.54 2.26 ;
      RECT 15.38 2.26 16.68 2.42 ;
      RECT 15.38 2.42 15.54 3.18 ;
      RECT 15.735 1.605 15.945 2.035 ;
      RECT 16.495 1.085 16.705 1.515 ;
      RECT 16.52 2 17.44 2.16 ;
      RECT 16.52 2.16 16.68 2.26 ;
      RECT 17.28 1.95 17.44 2 ;
      RECT 17.28 2.16 17.44 2.21 ;
    LAYER Metal2 ;
      RECT 0.54 1.155 0.74 1.2 ;
      RECT 0.54 1.2 3.4 1.4 ;
      RECT 0.54 1.4 0.74 1.445 ;
      RECT 1.68 2.195 1.88 2.24 ;
      RECT 1.68 2.24 2.64 2.44 ;
      RECT 1.68 2.44 1.88 2.485 ;
      RECT 2.44 1.155 2.64 1.2 ;
      RECT 2.44 1.4 2.64 1.445 ;
      RECT 2.44 2.195 2.64 2.24 ;
      RECT 2.44 2.44 2.64 2.485 ;
      RECT 3.2 1.155 3.4 1.2 ;
      RECT 3.2 1.4 3.4 1.445 ;
      RECT 4.72 1.155 4.92 1.2 ;
      RECT 4.72 1.2 7.58 1.4 ;
      RECT 4.72 1.4 4.92 1.445 ;
      RECT 5.48 1.155 5.68 1.2 ;
      RECT 5.48 1.4 5.68 1.445 ;
      RECT 5.48 2.195 5.68 2.24 ;
      RECT 5.48 2.24 6.44 2.44 ;
      RECT 5.48 2.44 5.68 2.485 ;
      RECT 6.24 2.195 6.44 2.24 ;
      RECT 6.24 2.44 6.44 2.485 ;
      RECT 7.38 1.155 7.58 1.2 ;
      RECT 7.38 1.4 7.58 1.965 ;
      RECT 9.28 1.155 9.48 1.2 ;
      RECT 9.28 1.2 12.52 1.4 ;
      RECT 9.28 1.4 9.48 1.445 ;
      RECT 10.04 1.155 10.24 1.2 ;
      RECT 10.04 1.4 10.24 1.445 ;
      RECT 10.04 2.195 10.24 2.24 ;
      RECT 10.04 2.24 11 2.44 ;
      RECT 10.04 2.44 10.24 2.485 ;
      RECT 10.8 2.195 11 2.24 ;
      RECT 10.8 2.44 11 2.485 ;
      RECT 11.94 1.155 12.52 1.2 ;
      RECT 11.94 1.4 12.14 1.445 ;
      RECT 12.32 0.68 15.18 0.88 ;
      RECT 12.32 0.88 12.52 1.155 ;
      RECT 12.93 1.155 13.43 1.445 ;
      RECT 13.08 2.455 13.28 2.5 ;
      RECT 13.08 2.5 14.8 2.7 ;
      RECT 13.08 2.7 13.28 2.745 ;
      RECT 14.22 1.46 14.42 2.18 ;
      RECT 14.6 2.455 14.8 2.5 ;
      RECT 14.6 2.7 14.8 2.745 ;
      RECT 14.98 0.635 15.18 0.68 ;
      RECT 14.98 0.88 15.18 0.925 ;
      RECT 15.74 1.46 15.94 2.18 ;
      RECT 16.5 0.94 16.7 1.66 ;
    LAYER Metal3 ;
      RECT 3.2 1.155 3.4 1.2 ;
      RECT 3.2 1.2 16.7 1.4 ;
      RECT 3.2 1.4 3.4 1.445 ;
      RECT 7.38 1.675 7.58 1.72 ;
      RECT 7.38 1.72 15.94 1.92 ;
      RECT 7.38 1.92 7.58 1.965 ;
      RECT 13.08 1.155 13.28 1.2 ;
      RECT 13.08 1.4 13.28 1.445 ;
      RECT 14.22 1.675 14.42 1.72 ;
      RECT 14.22 1.92 14.42 1.965 ;
      RECT 15.74 1.675 15.94 1.72 ;
      RECT 15.74 1.92 15.94 1.965 ;
      RECT 16.5 1.155 16.7 1.2 ;
      RECT 16.5 1.4 16.7 1.445 ;
    LAYER Via1 ;
      RECT 0.545 1.205 0.735 1.395 ;
      RECT 1.685 2.245 1.875 2.435 ;
      RECT 2.065 2.765 2.255 2.955 ;
      RECT 2.445 1.205 2.635 1.395 ;
      RECT 2.445 2.245 2.635 2.435 ;
      RECT 2.825 0.685 3.015 0.875 ;
      RECT 3.205 1.205 3.395 1.395 ;
      RECT 3.585 0.685 3.775 0.875 ;
      RECT 3.585 2.765 3.775 2.955 ;
      RECT 3.965 2.245 4.155 2.435 ;
      RECT 4.345 0.685 4.535 0.875 ;
      RECT 4.345 2.765 4.535 2.955 ;
      RECT 4.725 1.205 4.915 1.395 ;
      RECT 5.105 0.685 5.295 0.875 ;
      RECT 5.485 1.205 5.675 1.395 ;
      RECT 5.485 2.245 5.675 2.435 ;
      RECT 5.865 2.765 6.055 2.955 ;
      RECT 6.245 2.245 6.435 2.435 ;
      RECT 7.385 1.205 7.575 1.395 ;
      RECT 8.525 2.245 8.715 2.435 ;
      RECT 8.905 0.685 9.095 0.875 ;
      RECT 8.905 2.765 9.095 2.955 ;
      RECT 9.285 1.205 9.475 1.395 ;
      RECT 9.665 0.685 9.855 0.875 ;
      RECT 10.045 1.205 10.235 1.395 ;
      RECT 10.045 2.245 10.235 2.435 ;
      RECT 10.425 2.765 10.615 2.955 ;
      RECT 10.805 2.245 10.995 2.435 ;
      RECT 11.945 1.205 12.135 1.395 ;
      RECT 13.085 1.205 13.275 1.395 ;
      RECT 13.085 2.505 13.275 2.695 ;
      RECT 14.225 1.725 14.415 1.915 ;
      RECT 14.605 2.505 14.795 2.695 ;
      RECT 14.985 0.685 15.175 0.875 ;
      RECT 15.745 1.725 15.935 1.915 ;
      RECT 16.505 1.205 16.695 1.395 ;
    LAYER Via2 ;
      RECT 2.065 2.765 2.255 2.955 ;
      RECT 2.825 0.685 3.015 0.875 ;
      RECT 3.205 1.205 3.395 1.395 ;
      RECT 3.585 0.685 3.775 0.875 ;
      RECT 3.585 2.765 3.775 2.955 ;
      RECT 3.965 2.245 4.155 2.435 ;
      RECT 4.345 0.685 4.535 0.875 ;
      RECT 4.345 2.765 4.535 2.955 ;
      RECT 5.105 0.685 5.295 0.875 ;
      RECT 5.865 2.765 6.055 2.955 ;
      RECT 7.385 1.725 7.575 1.915 ;
      RECT 8.525 2.245 8.715 2.435 ;
      RECT 8.905 0.685 9.095 0.875 ;
      RECT 8.905 2.765 9.095 2.955 ;
      RECT 9.665 0.685 9.855 0.875 ;
      RECT 10.425 2.765 10.615 2.955 ;
      RECT 13.085 1.205 13.275 1.395 ;
      RECT 14.225 1.725 14.415 1.915 ;
      RECT 15.745 1.725 15.935 1.915 ;
      RECT 16.505 1.205 16.695 1.395 ;
  END
END tmr_latch_1
END LIBRARY
