VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dmp23_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dmp23_1 0 0 ;
  SIZE 19.20 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6552 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.095 1.155 5.305 1.22 ;
        RECT 5.095 1.22 6.445 1.38 ;
        RECT 5.095 1.38 5.305 1.445 ;
        RECT 6.235 1.155 6.445 1.22 ;
        RECT 6.235 1.38 6.445 1.445 ;
        RECT 8.045 1.155 8.36 1.445 ;
        RECT 11.935 1.155 12.145 1.22 ;
        RECT 11.935 1.22 13.26 1.38 ;
        RECT 11.935 1.38 12.145 1.445 ;
        RECT 13.1 1.17 13.26 1.22 ;
        RECT 13.1 1.38 13.26 1.43 ;
        RECT 14.975 1.105 15.185 1.535 ;
      LAYER Metal2 ;
        RECT 5.1 0.94 5.3 1.66 ;
        RECT 6.24 1.155 6.44 1.2 ;
        RECT 6.24 1.2 8.34 1.4 ;
        RECT 6.24 1.4 6.44 1.445 ;
        RECT 8.14 1.155 8.34 1.2 ;
        RECT 8.14 1.4 8.34 1.445 ;
        RECT 11.94 0.94 12.14 1.66 ;
        RECT 14.83 1.155 15.33 1.445 ;
      LAYER Metal3 ;
        RECT 8.14 1.155 8.34 1.2 ;
        RECT 8.14 1.2 15.18 1.4 ;
        RECT 8.14 1.4 8.34 1.445 ;
        RECT 11.94 1.155 12.14 1.2 ;
        RECT 11.94 1.4 12.14 1.445 ;
        RECT 14.98 1.155 15.18 1.2 ;
        RECT 14.98 1.4 15.18 1.445 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1638 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.605 2.265 2.035 ;
      LAYER Metal2 ;
        RECT 1.91 1.675 2.41 1.965 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.42 0.56 18.58 3.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 19.2 4 ;
        RECT 0.18 2.58 0.34 3.56 ;
        RECT 3.98 2.58 4.14 3.56 ;
        RECT 7.02 2.58 7.18 3.56 ;
        RECT 10.82 2.58 10.98 3.56 ;
        RECT 13.86 2.58 14.02 3.56 ;
        RECT 17.66 2.58 17.82 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
        RECT 0.18 0.22 0.34 0.82 ;
        RECT 2.46 0.22 2.62 0.82 ;
        RECT 3.98 0.22 4.14 0.82 ;
        RECT 7.02 0.22 7.18 0.82 ;
        RECT 10.82 0.22 10.98 0.82 ;
        RECT 13.86 0.22 14.02 0.82 ;
        RECT 17.66 0.22 17.82 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.085 0.745 1.515 ;
      RECT 0.915 2.455 1.125 2.745 ;
      RECT 0.94 0.56 1.1 2 ;
      RECT 0.94 2 1.48 2.16 ;
      RECT 0.94 2.745 1.1 3.18 ;
      RECT 1.32 1.17 1.48 1.22 ;
      RECT 1.32 1.22 1.86 1.38 ;
      RECT 1.32 1.38 1.48 1.43 ;
      RECT 1.32 2.16 1.48 2.52 ;
      RECT 1.32 2.52 1.86 2.68 ;
      RECT 1.675 0.635 1.885 0.925 ;
      RECT 1.675 2.975 1.885 3.265 ;
      RECT 1.7 0.925 1.86 1.22 ;
      RECT 1.7 2.68 1.86 2.975 ;
      RECT 2.435 2.455 2.645 2.745 ;
      RECT 2.46 2.745 2.62 3.18 ;
      RECT 2.815 1.155 3.025 1.445 ;
      RECT 2.815 1.675 3.025 1.965 ;
      RECT 2.84 0.96 3.38 1.12 ;
      RECT 2.84 1.12 3.025 1.155 ;
      RECT 2.84 1.445 3 1.675 ;
      RECT 2.84 1.965 3 2.52 ;
      RECT 2.84 2.52 3.38 2.68 ;
      RECT 3.22 0.56 3.38 0.96 ;
      RECT 3.22 2.68 3.38 3.18 ;
      RECT 3.6 1.17 3.76 1.22 ;
      RECT 3.6 1.22 4.52 1.38 ;
      RECT 3.6 1.38 3.76 1.43 ;
      RECT 4.36 0.96 4.9 1.12 ;
      RECT 4.36 1.12 4.52 1.22 ;
      RECT 4.36 1.38 4.52 2.52 ;
      RECT 4.36 2.52 4.9 2.68 ;
      RECT 4.74 0.7 5.66 0.86 ;
      RECT 4.74 0.86 4.9 0.96 ;
      RECT 4.74 1.95 4.9 2 ;
      RECT 4.74 2 5.28 2.16 ;
      RECT 4.74 2.16 4.9 2.21 ;
      RECT 4.74 2.68 4.9 3.18 ;
      RECT 5.12 2.16 5.28 2.26 ;
      RECT 5.12 2.26 6.445 2.42 ;
      RECT 5.5 0.56 5.66 0.7 ;
      RECT 6.235 2.195 6.445 2.26 ;
      RECT 6.235 2.42 6.445 2.485 ;
      RECT 6.26 0.56 6.42 0.7 ;
      RECT 6.26 0.7 6.8 0.86 ;
      RECT 6.26 2.485 6.42 3.18 ;
      RECT 6.615 1.675 6.825 1.965 ;
      RECT 6.64 0.86 6.8 1.675 ;
      RECT 7.375 2.975 7.585 3.265 ;
      RECT 7.4 1.95 7.56 2.975 ;
      RECT 7.735 0.56 7.985 0.925 ;
      RECT 8.515 1.675 8.725 1.965 ;
      RECT 8.54 0.56 8.7 1.675 ;
      RECT 8.54 2.52 9.08 2.68 ;
      RECT 8.54 2.68 8.7 3.18 ;
      RECT 8.895 0.635 9.105 0.925 ;
      RECT 8.92 0.925 9.08 2.52 ;
      RECT 9.275 1.155 9.485 1.445 ;
      RECT 9.3 0.56 9.46 1.155 ;
      RECT 9.655 0.635 9.865 0.925 ;
      RECT 9.68 0.925 9.865 0.96 ;
      RECT 9.68 0.96 10.22 1.12 ;
      RECT 9.68 1.12 9.84 2.52 ;
      RECT 9.68 2.52 10.22 2.68 ;
      RECT 10.06 0.56 10.22 0.96 ;
      RECT 10.06 2.68 10.22 3.18 ;
      RECT 10.44 1.17 10.6 1.22 ;
      RECT 10.44 1.22 11.36 1.38 ;
      RECT 10.44 1.38 10.6 1.43 ;
      RECT 11.2 0.96 11.74 1.12 ;
      RECT 11.2 1.12 11.36 1.22 ;
      RECT 11.2 1.38 11.36 2.52 ;
      RECT 11.2 2.52 11.74 2.68 ;
      RECT 11.58 0.7 12.5 0.86 ;
      RECT 11.58 0.86 11.74 0.96 ;
      RECT 11.58 1.95 11.74 2 ;
      RECT 11.58 2 12.12 2.16 ;
      RECT 11.58 2.16 11.74 2.21 ;
      RECT 11.58 2.68 11.74 3.18 ;
      RECT 11.96 2.16 12.12 2.26 ;
      RECT 11.96 2.26 13.285 2.42 ;
      RECT 12.34 0.56 12.5 0.7 ;
      RECT 13.075 2.195 13.285 2.26 ;
      RECT 13.075 2.42 13.285 2.485 ;
      RECT 13.1 0.56 13.26 0.7 ;
      RECT 13.1 0.7 13.64 0.86 ;
      RECT 13.1 2.485 13.26 3.18 ;
      RECT 13.48 0.86 13.64 1.22 ;
      RECT 13.48 1.22 14.78 1.38 ;
      RECT 14.215 1.605 14.425 2.035 ;
      RECT 14.575 0.56 14.825 0.925 ;
      RECT 14.62 1.38 14.78 1.74 ;
      RECT 14.62 1.74 15.54 1.9 ;
      RECT 15.38 0.56 15.54 1.74 ;
      RECT 15.38 2.52 15.92 2.68 ;
      RECT 15.38 2.68 15.54 3.18 ;
      RECT 15.735 0.635 15.945 0.925 ;
      RECT 15.76 0.925 15.92 2.52 ;
      RECT 16.115 1.155 16.325 1.445 ;
      RECT 16.14 0.56 16.3 1.155 ;
      RECT 16.52 0.96 17.44 1.12 ;
      RECT 16.52 1.12 16.68 2.52 ;
      RECT 16.52 2.52 17.06 2.68 ;
      RECT 16.875 1.605 17.085 2.035 ;
      RECT 16.9 0.56 17.06 0.96 ;
      RECT 16.9 2.68 17.06 3.18 ;
      RECT 17.28 1.12 17.44 1.22 ;
      RECT 17.28 1.22 18.2 1.38 ;
      RECT 18.04 1.17 18.2 1.22 ;
      RECT 18.04 1.38 18.2 1.43 ;
    LAYER Metal2 ;
      RECT 0.54 1.155 0.74 1.2 ;
      RECT 0.54 1.2 3.02 1.4 ;
      RECT 0.54 1.4 0.74 1.445 ;
      RECT 0.92 2.455 1.12 2.5 ;
      RECT 0.92 2.5 2.64 2.7 ;
      RECT 0.92 2.7 1.12 2.745 ;
      RECT 1.53 0.635 2.03 0.925 ;
      RECT 1.53 2.975 2.03 3.265 ;
      RECT 2.44 2.455 2.64 2.5 ;
      RECT 2.44 2.7 2.64 2.745 ;
      RECT 2.82 1.155 3.02 1.2 ;
      RECT 2.82 1.4 3.02 2.18 ;
      RECT 6.09 2.195 6.59 2.485 ;
      RECT 6.62 1.675 6.82 1.72 ;
      RECT 6.62 1.72 8.72 1.92 ;
      RECT 6.62 1.92 6.82 1.965 ;
      RECT 7.23 2.975 7.73 3.265 ;
      RECT 7.76 0.635 7.96 0.68 ;
      RECT 7.76 0.68 9.1 0.88 ;
      RECT 7.76 0.88 7.96 0.925 ;
      RECT 8.52 1.675 8.72 1.72 ;
      RECT 8.52 1.92 8.72 1.965 ;
      RECT 8.9 0.635 9.1 0.68 ;
      RECT 8.9 0.88 9.1 0.925 ;
      RECT 9.28 1.155 9.48 2.485 ;
      RECT 9.51 0.635 10.01 0.925 ;
      RECT 13.08 1.98 13.28 2.7 ;
      RECT 14.22 1.46 14.42 2.18 ;
      RECT 14.6 0.635 14.8 0.68 ;
      RECT 14.6 0.68 15.94 0.88 ;
      RECT 14.6 0.88 14.8 0.925 ;
      RECT 15.74 0.635 15.94 0.68 ;
      RECT 15.74 0.88 15.94 0.925 ;
      RECT 16.12 1.155 16.32 2.485 ;
      RECT 16.88 1.46 17.08 2.18 ;
    LAYER Metal3 ;
      RECT 1.68 0.635 1.88 0.68 ;
      RECT 1.68 0.68 9.86 0.88 ;
      RECT 1.68 0.88 1.88 0.925 ;
      RECT 1.68 2.975 1.88 3.02 ;
      RECT 1.68 3.02 7.58 3.22 ;
      RECT 1.68 3.22 1.88 3.265 ;
      RECT 2.82 1.675 3.02 1.72 ;
      RECT 2.82 1.72 17.08 1.92 ;
      RECT 2.82 1.92 3.02 1.965 ;
      RECT 6.24 2.195 6.44 2.24 ;
      RECT 6.24 2.24 9.48 2.44 ;
      RECT 6.24 2.44 6.44 2.485 ;
      RECT 7.38 2.975 7.58 3.02 ;
      RECT 7.38 3.22 7.58 3.265 ;
      RECT 9.28 2.195 9.48 2.24 ;
      RECT 9.28 2.44 9.48 2.485 ;
      RECT 9.66 0.635 9.86 0.68 ;
      RECT 9.66 0.88 9.86 0.925 ;
      RECT 13.08 2.195 13.28 2.24 ;
      RECT 13.08 2.24 16.32 2.44 ;
      RECT 13.08 2.44 13.28 2.485 ;
      RECT 14.22 1.675 14.42 1.72 ;
      RECT 14.22 1.92 14.42 1.965 ;
      RECT 16.12 2.195 16.32 2.24 ;
      RECT 16.12 2.44 16.32 2.485 ;
      RECT 16.88 1.675 17.08 1.72 ;
      RECT 16.88 1.92 17.08 1.965 ;
    LAYER Via1 ;
      RECT 0.545 1.205 0.735 1.395 ;
      RECT 0.925 2.505 1.115 2.695 ;
      RECT 1.685 0.685 1.875 0.875 ;
      RECT 1.685 3.025 1.875 3.215 ;
      RECT 2.065 1.725 2.255 1.915 ;
      RECT 2.445 2.505 2.635 2.695 ;
      RECT 2.825 1.205 3.015 1.395 ;
      RECT 2.825 1.725 3.015 1.915 ;
      RECT 5.105 1.205 5.295 1.395 ;
      RECT 6.245 1.205 6.435 1.395 ;
      RECT 6.245 2.245 6.435 2.435 ;
      RECT 6.625 1.725 6.815 1.915 ;
      RECT 7.385 3.025 7.575 3.215 ;
      RECT 7.765 0.685 7.955 0.875 ;
      RECT 8.145 1.205 8.335 1.395 ;
      RECT 8.525 1.725 8.715 1.915 ;
      RECT 8.905 0.685 9.095 0.875 ;
      RECT 9.285 1.205 9.475 1.395 ;
      RECT 9.665 0.685 9.855 0.875 ;
      RECT 11.945 1.205 12.135 1.395 ;
      RECT 13.085 2.245 13.275 2.435 ;
      RECT 14.225 1.725 14.415 1.915 ;
      RECT 14.605 0.685 14.795 0.875 ;
      RECT 14.985 1.205 15.175 1.395 ;
      RECT 15.745 0.685 15.935 0.875 ;
      RECT 16.125 1.205 16.315 1.395 ;
      RECT 16.885 1.725 17.075 1.915 ;
    LAYER Via2 ;
      RECT 1.685 0.685 1.875 0.875 ;
      RECT 1.685 3.025 1.875 3.215 ;
      RECT 2.825 1.725 3.015 1.915 ;
      RECT 6.245 2.245 6.435 2.435 ;
      RECT 7.385 3.025 7.575 3.215 ;
      RECT 8.145 1.205 8.335 1.395 ;
      RECT 9.285 2.245 9.475 2.435 ;
      RECT 9.665 0.685 9.855 0.875 ;
      RECT 11.945 1.205 12.135 1.395 ;
      RECT 13.085 2.245 13.275 2.435 ;
      RECT 14.225 1.725 14.415 1.915 ;
      RECT 14.985 1.205 15.175 1.395 ;
      RECT 16.125 2.245 16.315 2.435 ;
      RECT 16.885 1.725 17.075 1.915 ;
  END
END dmp23_1
END LIBRARY
