VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE uca12t_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END uca12t_site

MACRO uca12t_buf_2
  CLASS CORE ;
  FOREIGN uca12t_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.925 0.395 2.155 2.620 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.340 0.775 2.965 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.175 0.085 0.345 1.010 ;
        RECT 1.035 0.085 1.205 1.010 ;
        RECT 1.525 0.395 1.695 2.620 ;
        RECT 0.095 1.500 0.425 1.670 ;
        RECT 0.175 1.955 0.345 3.995 ;
        RECT 1.035 1.955 1.205 3.995 ;
        RECT 0.000 3.995 2.300 4.165 ;
      LAYER met1 ;
        RECT 0.115 1.470 1.755 1.700 ;
  END
END uca12t_buf_2

MACRO uca12t_conb_1
  CLASS CORE ;
  FOREIGN uca12t_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.435 1.500 0.775 1.670 ;
        RECT 0.605 1.670 0.775 2.620 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.395 0.775 0.960 ;
        RECT 0.605 0.960 0.945 1.130 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.175 0.085 0.345 0.725 ;
        RECT 0.945 0.960 1.070 1.130 ;
        RECT 0.310 1.500 0.435 1.670 ;
        RECT 1.035 1.950 1.205 3.995 ;
        RECT 0.000 3.995 1.380 4.165 ;
  END
END uca12t_conb_1

MACRO uca12t_edff_1
  CLASS CORE ;
  FOREIGN uca12t_edff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.960 3.240 1.130 ;
        RECT 2.905 1.130 3.160 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.250 2.465 1.695 2.720 ;
        RECT 1.170 2.720 1.695 2.890 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.755 1.275 0.925 1.445 ;
        RECT 0.925 1.435 0.945 1.500 ;
        RECT 0.390 1.445 0.925 1.500 ;
        RECT 0.310 1.500 0.915 1.670 ;
        RECT 0.915 1.500 0.945 1.840 ;
      LAYER met1 ;
        RECT 0.545 1.415 0.835 1.705 ;
    END
  END DE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.395 7.695 3.785 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
        RECT 0.605 0.085 0.775 0.725 ;
        RECT 2.255 0.085 2.425 0.725 ;
        RECT 3.205 0.085 3.375 0.725 ;
        RECT 5.375 0.085 5.545 0.725 ;
        RECT 7.095 0.085 7.265 0.725 ;
        RECT 7.955 0.085 8.125 0.725 ;
        RECT 0.175 0.395 0.345 0.555 ;
        RECT 1.035 0.395 1.205 0.725 ;
        RECT 1.465 0.395 1.635 0.725 ;
        RECT 2.775 0.395 2.945 0.725 ;
        RECT 3.635 0.395 3.805 0.735 ;
        RECT 4.155 0.395 4.325 0.725 ;
        RECT 4.585 0.395 4.755 0.555 ;
        RECT 5.805 0.395 5.975 0.725 ;
        RECT 6.235 0.395 6.405 0.555 ;
        RECT 6.665 0.395 6.835 0.725 ;
        RECT 8.385 0.395 8.555 0.555 ;
        RECT 3.995 0.475 4.155 0.645 ;
        RECT 5.035 0.515 5.075 1.165 ;
        RECT 5.075 0.515 5.095 1.245 ;
        RECT 5.095 0.515 5.205 0.725 ;
        RECT 5.715 0.515 5.805 0.685 ;
        RECT 2.945 0.535 3.025 0.705 ;
        RECT 0.175 0.555 0.425 0.725 ;
        RECT 1.635 0.555 1.865 0.725 ;
        RECT 4.585 0.555 4.765 0.725 ;
        RECT 5.015 0.555 5.035 1.165 ;
        RECT 6.235 0.555 6.315 0.725 ;
        RECT 6.315 0.555 6.485 0.745 ;
        RECT 8.315 0.555 8.555 0.725 ;
        RECT 5.095 0.725 5.185 0.995 ;
        RECT 3.635 0.735 3.655 0.905 ;
        RECT 3.655 0.735 3.825 0.815 ;
        RECT 3.655 0.815 3.885 0.835 ;
        RECT 3.655 0.835 3.905 0.855 ;
        RECT 3.655 0.855 3.945 0.915 ;
        RECT 1.255 0.895 2.205 0.960 ;
        RECT 7.875 0.895 8.090 1.065 ;
        RECT 8.090 0.895 8.265 1.130 ;
        RECT 3.655 0.915 3.965 0.985 ;
        RECT 0.740 0.960 1.070 1.130 ;
        RECT 1.255 0.960 2.020 1.065 ;
        RECT 2.020 0.960 2.350 1.130 ;
        RECT 4.290 0.960 4.465 1.165 ;
        RECT 4.465 0.960 4.620 1.130 ;
        RECT 5.510 0.960 5.840 1.015 ;
        RECT 6.370 0.960 6.700 1.130 ;
        RECT 8.265 0.960 8.420 1.130 ;
        RECT 3.715 0.985 3.965 1.005 ;
        RECT 4.195 0.995 4.290 1.165 ;
        RECT 5.095 0.995 5.220 1.605 ;
        RECT 5.220 0.995 5.225 2.430 ;
        RECT 5.225 0.995 5.235 2.490 ;
        RECT 5.235 0.995 5.245 2.545 ;
        RECT 3.735 1.005 3.965 1.025 ;
        RECT 5.435 1.015 5.840 1.130 ;
        RECT 3.775 1.025 3.965 1.085 ;
        RECT 5.245 1.075 5.265 2.545 ;
        RECT 3.795 1.085 3.965 1.265 ;
        RECT 3.965 1.095 4.025 1.265 ;
        RECT 0.755 1.130 0.925 1.275 ;
        RECT 5.435 1.130 5.760 1.185 ;
        RECT 6.375 1.130 6.545 1.325 ;
        RECT 5.590 1.185 5.760 2.720 ;
        RECT 3.415 1.195 3.585 1.500 ;
        RECT 6.955 1.255 7.130 1.500 ;
        RECT 7.130 1.255 7.325 1.425 ;
        RECT 3.855 1.265 4.025 1.420 ;
        RECT 4.025 1.335 4.045 1.420 ;
        RECT 8.295 1.335 8.465 3.115 ;
        RECT 4.045 1.375 4.805 1.385 ;
        RECT 5.935 1.375 6.125 1.500 ;
        RECT 4.045 1.385 4.860 1.420 ;
        RECT 3.855 1.420 4.740 1.505 ;
        RECT 4.740 1.420 4.910 1.750 ;
        RECT 5.265 1.420 5.390 2.315 ;
        RECT 0.945 1.435 1.085 1.840 ;
        RECT 1.600 1.500 1.930 1.670 ;
        RECT 3.340 1.500 3.670 1.670 ;
        RECT 5.935 1.500 6.270 1.535 ;
        RECT 6.800 1.500 7.130 1.670 ;
        RECT 3.875 1.505 4.685 1.545 ;
        RECT 4.685 1.505 4.740 1.580 ;
        RECT 5.935 1.535 6.275 1.545 ;
        RECT 6.275 1.535 6.445 1.675 ;
        RECT 4.255 1.545 4.425 2.075 ;
        RECT 5.940 1.545 6.115 1.670 ;
        RECT 6.115 1.545 6.275 1.705 ;
        RECT 1.930 1.655 2.495 1.825 ;
        RECT 2.495 1.655 2.665 2.125 ;
        RECT 1.755 1.670 1.930 1.825 ;
        RECT 3.415 1.670 3.585 2.245 ;
        RECT 1.085 1.675 1.385 1.815 ;
        RECT 6.275 1.675 6.465 1.835 ;
        RECT 1.085 1.815 1.405 1.835 ;
        RECT 1.085 1.835 1.425 1.845 ;
        RECT 6.275 1.835 6.625 1.845 ;
        RECT 0.915 1.840 1.085 1.845 ;
        RECT 1.215 1.845 1.425 1.985 ;
        RECT 6.295 1.845 6.625 2.005 ;
        RECT 5.935 1.875 6.105 2.185 ;
        RECT 4.675 1.935 4.845 2.100 ;
        RECT 3.585 1.955 4.005 2.125 ;
        RECT 1.235 1.985 1.425 2.005 ;
        RECT 1.255 2.005 1.425 2.285 ;
        RECT 6.455 2.005 6.625 2.720 ;
        RECT 0.875 2.015 0.925 2.505 ;
        RECT 0.925 2.015 1.045 2.180 ;
        RECT 6.105 2.015 6.125 2.350 ;
        RECT 2.835 2.075 3.415 2.245 ;
        RECT 4.255 2.075 4.445 2.095 ;
        RECT 4.255 2.095 4.465 2.245 ;
        RECT 4.675 2.100 4.910 2.285 ;
        RECT 1.425 2.115 2.045 2.285 ;
        RECT 0.740 2.180 0.875 2.505 ;
        RECT 0.925 2.180 1.070 2.350 ;
        RECT 6.125 2.180 6.270 2.350 ;
        RECT 5.940 2.185 6.105 2.350 ;
        RECT 2.835 2.245 3.005 3.115 ;
        RECT 4.275 2.245 4.465 2.265 ;
        RECT 4.295 2.265 4.465 2.720 ;
        RECT 1.875 2.285 2.045 2.555 ;
        RECT 4.740 2.285 4.910 2.430 ;
        RECT 5.265 2.315 5.400 2.375 ;
        RECT 0.255 2.335 0.740 2.505 ;
        RECT 5.265 2.375 5.405 2.545 ;
        RECT 0.255 2.505 0.425 3.115 ;
        RECT 1.875 2.555 2.205 2.725 ;
        RECT 2.205 2.720 2.350 2.890 ;
        RECT 4.290 2.720 4.465 2.945 ;
        RECT 4.465 2.720 4.620 2.890 ;
        RECT 5.510 2.720 5.840 2.775 ;
        RECT 6.370 2.720 6.700 2.890 ;
        RECT 2.020 2.725 2.205 2.890 ;
        RECT 3.675 2.775 3.805 3.115 ;
        RECT 3.805 2.775 3.845 3.285 ;
        RECT 3.845 2.775 4.290 2.945 ;
        RECT 4.795 2.775 4.965 3.075 ;
        RECT 4.965 2.775 5.840 2.890 ;
        RECT 4.965 2.890 5.685 2.945 ;
        RECT 1.635 3.075 1.805 3.285 ;
        RECT 4.755 3.075 4.925 3.285 ;
        RECT 4.925 3.075 4.965 3.245 ;
        RECT 0.175 3.115 0.425 3.285 ;
        RECT 0.605 3.115 0.775 3.995 ;
        RECT 1.035 3.115 1.205 3.785 ;
        RECT 1.465 3.115 1.635 3.785 ;
        RECT 2.255 3.115 2.425 3.995 ;
        RECT 2.775 3.115 3.005 3.285 ;
        RECT 3.205 3.115 3.375 3.995 ;
        RECT 3.635 3.115 3.805 3.785 ;
        RECT 4.015 3.115 4.325 3.285 ;
        RECT 4.585 3.115 4.755 3.785 ;
        RECT 5.375 3.115 5.545 3.995 ;
        RECT 5.715 3.115 5.975 3.285 ;
        RECT 6.155 3.115 6.405 3.285 ;
        RECT 6.665 3.115 6.835 3.785 ;
        RECT 7.095 3.115 7.265 3.995 ;
        RECT 7.955 3.115 8.125 3.995 ;
        RECT 8.295 3.115 8.555 3.285 ;
        RECT 0.175 3.285 0.345 3.785 ;
        RECT 2.775 3.285 2.945 3.785 ;
        RECT 4.155 3.285 4.325 3.785 ;
        RECT 5.805 3.285 5.975 3.785 ;
        RECT 6.235 3.285 6.405 3.785 ;
        RECT 8.385 3.285 8.555 3.785 ;
        RECT 0.000 3.995 8.740 4.165 ;
      LAYER met1 ;
        RECT 3.935 0.415 4.225 0.510 ;
        RECT 4.975 0.455 5.265 0.530 ;
        RECT 5.655 0.455 5.945 0.745 ;
        RECT 2.795 0.475 2.990 0.765 ;
        RECT 2.990 0.475 3.085 0.890 ;
        RECT 0.195 0.495 0.485 0.785 ;
        RECT 1.635 0.495 1.925 0.785 ;
        RECT 4.535 0.495 4.825 0.785 ;
        RECT 8.255 0.495 8.545 0.570 ;
        RECT 3.770 0.510 3.910 0.850 ;
        RECT 3.910 0.510 4.225 0.705 ;
        RECT 6.255 0.515 6.545 0.805 ;
        RECT 4.975 0.530 5.655 0.670 ;
        RECT 3.085 0.550 3.110 0.890 ;
        RECT 8.250 0.570 8.545 0.785 ;
        RECT 3.110 0.590 3.130 0.890 ;
        RECT 4.975 0.670 5.265 0.745 ;
        RECT 3.130 0.750 3.330 0.890 ;
        RECT 3.330 0.750 3.470 1.090 ;
        RECT 0.270 0.785 0.485 0.910 ;
        RECT 1.710 0.785 1.850 1.610 ;
        RECT 4.670 0.785 4.825 0.910 ;
        RECT 8.250 0.785 8.390 1.270 ;
        RECT 6.330 0.805 6.545 0.910 ;
        RECT 6.545 0.810 6.890 0.910 ;
        RECT 1.195 0.835 1.485 1.050 ;
        RECT 7.815 0.835 8.105 0.950 ;
        RECT 3.770 0.850 3.930 0.990 ;
        RECT 0.270 0.910 1.195 1.050 ;
        RECT 4.670 0.910 4.910 1.030 ;
        RECT 6.330 0.910 7.815 0.950 ;
        RECT 4.135 0.935 4.425 1.225 ;
        RECT 6.750 0.950 7.815 1.050 ;
        RECT 7.815 0.950 8.105 1.125 ;
        RECT 5.375 0.955 5.665 1.245 ;
        RECT 3.790 0.990 3.930 1.230 ;
        RECT 4.670 1.030 5.150 1.050 ;
        RECT 0.990 1.050 1.485 1.125 ;
        RECT 4.770 1.050 5.010 1.170 ;
        RECT 5.010 1.050 5.375 1.190 ;
        RECT 6.750 1.050 6.890 1.530 ;
        RECT 3.330 1.090 3.490 1.135 ;
        RECT 6.315 1.095 6.605 1.385 ;
        RECT 0.990 1.125 1.130 1.850 ;
        RECT 3.330 1.135 3.645 1.230 ;
        RECT 7.095 1.195 7.385 1.270 ;
        RECT 4.210 1.225 4.350 1.750 ;
        RECT 3.350 1.230 3.645 1.350 ;
        RECT 3.790 1.230 3.950 1.370 ;
        RECT 7.095 1.270 8.235 1.410 ;
        RECT 8.235 1.270 8.450 1.565 ;
        RECT 8.450 1.275 8.525 1.565 ;
        RECT 4.575 1.315 4.865 1.450 ;
        RECT 5.875 1.315 6.165 1.390 ;
        RECT 3.355 1.350 3.645 1.425 ;
        RECT 3.810 1.370 3.950 1.750 ;
        RECT 6.350 1.385 6.490 1.890 ;
        RECT 5.590 1.390 6.165 1.410 ;
        RECT 5.530 1.410 6.165 1.430 ;
        RECT 7.095 1.410 7.385 1.485 ;
        RECT 5.490 1.430 5.875 1.530 ;
        RECT 5.875 1.430 6.165 1.605 ;
        RECT 4.575 1.450 5.490 1.530 ;
        RECT 4.575 1.530 5.730 1.550 ;
        RECT 6.630 1.530 6.890 1.670 ;
        RECT 4.575 1.550 5.670 1.570 ;
        RECT 4.575 1.570 4.650 1.605 ;
        RECT 4.650 1.570 5.030 1.610 ;
        RECT 5.030 1.570 5.630 1.590 ;
        RECT 1.710 1.610 3.810 1.750 ;
        RECT 6.630 1.670 6.770 2.030 ;
        RECT 1.910 1.750 2.050 2.810 ;
        RECT 3.490 1.750 3.630 2.510 ;
        RECT 4.210 1.750 6.350 1.830 ;
        RECT 4.110 1.830 6.350 1.890 ;
        RECT 0.890 1.850 1.130 1.955 ;
        RECT 4.110 1.890 4.905 1.950 ;
        RECT 5.875 1.890 6.165 2.105 ;
        RECT 2.435 1.895 2.725 2.110 ;
        RECT 3.775 1.895 4.110 1.950 ;
        RECT 3.775 1.950 4.065 2.185 ;
        RECT 4.065 1.950 4.210 2.110 ;
        RECT 4.210 1.950 4.350 1.970 ;
        RECT 4.615 1.950 4.905 2.165 ;
        RECT 0.815 1.955 1.130 1.990 ;
        RECT 2.725 1.970 3.350 2.110 ;
        RECT 4.210 1.970 4.250 2.090 ;
        RECT 0.815 1.990 1.105 2.245 ;
        RECT 6.310 2.030 6.450 2.250 ;
        RECT 6.450 2.030 6.770 2.170 ;
        RECT 2.435 2.110 2.725 2.185 ;
        RECT 3.210 2.110 3.350 2.790 ;
        RECT 6.090 2.250 6.450 2.390 ;
        RECT 5.175 2.315 5.390 2.605 ;
        RECT 5.390 2.315 5.465 2.910 ;
        RECT 6.090 2.390 6.230 3.630 ;
        RECT 5.465 2.430 5.530 2.910 ;
        RECT 3.490 2.510 3.810 2.650 ;
        RECT 3.810 2.510 3.950 2.670 ;
        RECT 3.950 2.530 4.090 3.055 ;
        RECT 5.530 2.770 5.790 2.910 ;
        RECT 3.210 2.790 3.530 2.930 ;
        RECT 3.530 2.790 3.670 2.950 ;
        RECT 1.650 2.810 1.865 3.015 ;
        RECT 1.865 2.810 2.050 2.950 ;
        RECT 3.670 2.810 3.810 3.490 ;
        RECT 5.650 2.910 5.790 3.030 ;
        RECT 1.575 3.015 1.865 3.305 ;
        RECT 5.650 3.030 5.870 3.055 ;
        RECT 3.950 3.055 4.245 3.270 ;
        RECT 5.650 3.055 5.945 3.170 ;
        RECT 6.230 3.055 6.385 3.345 ;
        RECT 5.655 3.170 5.945 3.345 ;
        RECT 3.955 3.270 4.245 3.345 ;
        RECT 3.670 3.490 6.090 3.630 ;
  END
END uca12t_edff_1

MACRO uca12t_fa16_1
  CLASS CORE ;
  FOREIGN uca12t_fa16_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.895 3.145 2.155 3.825 ;
      LAYER met1 ;
        RECT 1.915 0.415 2.205 0.705 ;
        RECT 1.930 0.705 2.070 1.290 ;
        RECT 1.930 1.290 2.150 1.430 ;
        RECT 2.010 1.430 2.150 1.530 ;
        RECT 2.010 1.530 2.170 1.670 ;
        RECT 2.030 1.670 2.170 1.750 ;
        RECT 2.030 1.750 2.190 1.890 ;
        RECT 2.050 1.890 2.190 2.145 ;
        RECT 2.190 1.935 2.345 2.225 ;
        RECT 2.030 2.145 2.190 2.290 ;
        RECT 2.030 2.290 2.170 3.055 ;
        RECT 1.925 3.055 2.215 3.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.815 0.395 3.075 0.795 ;
        RECT 2.815 0.795 3.145 0.915 ;
        RECT 2.815 0.915 3.245 0.930 ;
        RECT 2.760 0.930 3.245 0.955 ;
        RECT 2.715 0.955 3.245 0.960 ;
      LAYER met1 ;
        RECT 2.845 0.395 3.135 0.685 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 3.145 1.235 3.825 ;
      LAYER met1 ;
        RECT 0.895 0.495 1.185 0.570 ;
        RECT 0.890 0.570 1.185 0.785 ;
        RECT 0.890 0.785 1.030 0.910 ;
        RECT 0.790 0.910 0.930 1.070 ;
        RECT 0.930 0.910 1.030 1.050 ;
        RECT 0.470 0.930 0.790 1.070 ;
        RECT 0.470 1.070 0.610 1.255 ;
        RECT 0.395 1.255 0.685 1.390 ;
        RECT 0.395 1.390 0.810 1.430 ;
        RECT 0.395 1.430 0.670 1.545 ;
        RECT 0.670 1.430 0.830 1.570 ;
        RECT 0.830 1.430 0.970 1.670 ;
        RECT 0.830 1.670 1.050 1.810 ;
        RECT 0.910 1.810 1.050 2.390 ;
        RECT 0.910 2.390 1.150 2.530 ;
        RECT 1.010 2.530 1.150 3.055 ;
        RECT 1.005 3.055 1.295 3.345 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.465 3.145 1.695 3.825 ;
      LAYER met1 ;
        RECT 1.475 0.495 1.590 0.785 ;
        RECT 1.590 0.495 1.765 0.730 ;
        RECT 1.590 0.730 1.770 0.850 ;
        RECT 1.590 0.850 1.790 0.870 ;
        RECT 1.630 0.870 1.790 0.990 ;
        RECT 1.650 0.990 1.790 2.070 ;
        RECT 1.630 2.070 1.790 2.210 ;
        RECT 1.630 2.210 1.770 2.390 ;
        RECT 1.590 2.390 1.770 2.530 ;
        RECT 1.590 2.530 1.730 3.055 ;
        RECT 1.465 3.055 1.755 3.345 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.145 0.775 3.825 ;
      LAYER met1 ;
        RECT 0.455 0.475 0.745 0.765 ;
        RECT 0.390 0.550 0.455 0.710 ;
        RECT 0.110 0.570 0.390 0.710 ;
        RECT 0.110 0.710 0.250 1.690 ;
        RECT 0.110 1.690 0.390 1.830 ;
        RECT 0.390 1.690 0.530 1.850 ;
        RECT 0.530 1.710 0.690 1.850 ;
        RECT 0.550 1.850 0.690 3.055 ;
        RECT 0.545 3.055 0.835 3.345 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 3.825 0.085 3.995 0.725 ;
        RECT 0.175 0.395 0.255 1.045 ;
        RECT 0.255 0.395 0.345 1.085 ;
        RECT 0.605 0.395 0.775 0.725 ;
        RECT 1.035 0.395 1.205 0.555 ;
        RECT 1.465 0.395 1.635 0.555 ;
        RECT 1.895 0.395 2.065 0.725 ;
        RECT 2.385 0.395 2.555 0.555 ;
        RECT 3.335 0.395 3.505 0.725 ;
        RECT 4.255 0.395 4.425 0.555 ;
        RECT 2.065 0.475 2.145 0.645 ;
        RECT 0.515 0.535 0.605 0.705 ;
        RECT 0.955 0.555 1.205 0.725 ;
        RECT 1.465 0.555 1.705 0.725 ;
        RECT 2.385 0.555 2.585 0.725 ;
        RECT 4.175 0.555 4.425 0.725 ;
        RECT 0.345 0.875 0.425 1.085 ;
        RECT 0.425 0.915 2.445 1.085 ;
        RECT 3.245 0.915 3.265 0.960 ;
        RECT 3.265 0.935 3.645 0.960 ;
        RECT 2.715 0.960 3.800 0.995 ;
        RECT 2.695 0.995 3.470 1.105 ;
        RECT 3.470 0.995 3.800 1.130 ;
        RECT 0.740 1.085 1.070 1.130 ;
        RECT 1.255 1.085 1.425 1.245 ;
        RECT 1.600 1.085 1.930 1.130 ;
        RECT 2.695 1.105 3.095 1.110 ;
        RECT 2.695 1.110 2.885 1.165 ;
        RECT 2.635 1.115 2.695 1.165 ;
        RECT 2.635 1.165 2.865 1.285 ;
        RECT 2.155 1.255 2.360 1.500 ;
        RECT 2.360 1.255 2.635 1.425 ;
        RECT 2.635 1.285 2.805 1.425 ;
        RECT 0.455 1.315 0.625 1.500 ;
        RECT 2.975 1.455 4.145 1.500 ;
        RECT 0.310 1.500 0.640 1.670 ;
        RECT 1.170 1.500 1.500 1.655 ;
        RECT 2.030 1.500 2.360 1.670 ;
        RECT 2.975 1.500 3.960 1.625 ;
        RECT 3.960 1.500 4.290 1.670 ;
        RECT 0.815 1.655 1.505 1.825 ;
        RECT 1.505 1.675 1.765 1.825 ;
        RECT 0.815 1.825 0.985 2.025 ;
        RECT 1.335 1.825 1.765 1.845 ;
        RECT 1.595 1.845 1.765 2.015 ;
        RECT 0.175 1.855 0.815 2.025 ;
        RECT 3.035 1.895 3.205 2.705 ;
        RECT 2.115 1.995 2.285 2.185 ;
        RECT 1.255 2.015 1.425 2.720 ;
        RECT 1.595 2.015 1.785 2.180 ;
        RECT 2.285 2.015 2.520 2.185 ;
        RECT 2.520 2.015 2.705 2.350 ;
        RECT 0.175 2.025 0.345 2.225 ;
        RECT 0.635 2.025 0.740 2.185 ;
        RECT 0.740 2.025 0.985 2.180 ;
        RECT 0.740 2.180 1.070 2.350 ;
        RECT 1.595 2.180 1.930 2.185 ;
        RECT 2.705 2.180 2.850 2.350 ;
        RECT 1.600 2.185 1.930 2.350 ;
        RECT 4.115 2.375 4.285 3.170 ;
        RECT 2.175 2.535 3.035 2.705 ;
        RECT 2.175 2.705 2.360 2.890 ;
        RECT 2.815 2.705 2.985 3.115 ;
        RECT 1.170 2.720 1.500 2.890 ;
        RECT 2.030 2.720 2.175 2.890 ;
        RECT 2.475 3.075 2.645 3.285 ;
        RECT 2.385 3.115 2.475 3.785 ;
        RECT 2.815 3.115 3.335 3.285 ;
        RECT 3.335 3.115 3.505 3.785 ;
        RECT 3.765 3.115 3.935 3.995 ;
        RECT 0.175 3.170 0.345 3.500 ;
        RECT 4.115 3.170 4.425 3.345 ;
        RECT 0.135 3.175 0.175 3.345 ;
        RECT 2.475 3.285 2.555 3.785 ;
        RECT 2.815 3.285 2.985 3.785 ;
        RECT 4.255 3.345 4.425 3.500 ;
        RECT 0.000 3.995 4.600 4.165 ;
      LAYER met1 ;
        RECT 2.355 0.495 2.410 0.570 ;
        RECT 2.410 0.495 2.505 1.130 ;
        RECT 2.505 0.495 2.645 0.785 ;
        RECT 3.275 0.495 3.565 0.785 ;
        RECT 4.115 0.495 4.405 0.785 ;
        RECT 2.350 0.570 2.410 1.270 ;
        RECT 3.350 0.785 3.490 1.830 ;
        RECT 4.190 0.785 4.330 2.010 ;
        RECT 2.290 0.850 2.350 1.145 ;
        RECT 2.215 0.855 2.290 1.145 ;
        RECT 1.195 1.015 1.485 1.305 ;
        RECT 2.410 1.130 2.550 1.370 ;
        RECT 1.270 1.305 1.410 1.955 ;
        RECT 2.410 1.370 2.690 1.430 ;
        RECT 2.915 1.395 3.205 1.510 ;
        RECT 2.410 1.430 2.915 1.510 ;
        RECT 2.550 1.510 2.915 1.570 ;
        RECT 2.915 1.510 3.205 1.685 ;
        RECT 2.570 1.570 2.915 1.610 ;
        RECT 2.570 1.610 2.630 3.015 ;
        RECT 2.630 1.610 2.650 2.530 ;
        RECT 2.650 1.610 2.710 1.890 ;
        RECT 2.510 1.750 2.570 2.390 ;
        RECT 3.050 1.830 3.265 2.125 ;
        RECT 3.265 1.830 3.490 1.970 ;
        RECT 2.975 1.835 3.050 2.125 ;
        RECT 1.195 1.955 1.485 2.245 ;
        RECT 0.115 1.995 0.405 2.285 ;
        RECT 4.170 2.010 4.330 2.150 ;
        RECT 4.170 2.150 4.310 2.250 ;
        RECT 3.910 2.250 4.055 2.570 ;
        RECT 4.055 2.250 4.310 2.315 ;
        RECT 0.250 2.285 0.390 3.490 ;
        RECT 4.055 2.315 4.345 2.605 ;
        RECT 2.490 2.390 2.570 3.015 ;
        RECT 3.570 2.430 3.910 2.570 ;
        RECT 3.570 2.570 3.710 2.750 ;
        RECT 2.850 2.610 3.570 2.750 ;
        RECT 2.850 2.750 2.990 3.590 ;
        RECT 2.415 3.015 2.570 3.305 ;
        RECT 2.570 3.015 2.705 3.305 ;
        RECT 0.075 3.115 0.250 3.405 ;
        RECT 2.370 3.450 2.510 3.630 ;
        RECT 2.510 3.450 2.850 3.590 ;
        RECT 0.250 3.490 2.370 3.630 ;
  END
END uca12t_fa16_1

MACRO uca12t_fa_1
  CLASS CORE ;
  FOREIGN uca12t_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.035 1.335 5.205 1.505 ;
        RECT 5.205 1.340 5.270 1.505 ;
        RECT 5.270 1.385 5.315 2.045 ;
        RECT 5.315 1.445 5.375 2.045 ;
        RECT 5.375 1.500 5.485 1.670 ;
        RECT 5.045 1.505 5.270 1.565 ;
        RECT 5.090 1.565 5.270 1.610 ;
        RECT 5.155 1.610 5.270 1.670 ;
        RECT 5.205 1.670 5.270 2.045 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.495 0.895 5.585 1.065 ;
        RECT 5.585 0.895 5.765 1.130 ;
        RECT 5.765 0.960 5.915 1.130 ;
        RECT 5.665 1.130 5.835 1.335 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 2.125 6.295 2.180 ;
        RECT 6.015 2.180 6.185 2.385 ;
        RECT 6.185 2.180 6.345 2.350 ;
        RECT 5.955 2.215 6.015 2.385 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 2.945 0.325 3.115 ;
        RECT 0.145 3.115 0.370 3.825 ;
      LAYER met1 ;
        RECT 0.075 0.515 0.365 0.805 ;
        RECT 0.170 0.805 0.310 1.275 ;
        RECT 0.095 1.275 0.385 1.565 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.955 2.945 7.125 3.115 ;
        RECT 6.740 3.115 7.215 3.825 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 7.360 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.630 0.085 0.800 0.725 ;
        RECT 2.350 0.085 2.520 0.725 ;
        RECT 3.300 0.085 3.470 0.725 ;
        RECT 5.450 0.085 5.620 0.725 ;
        RECT 6.310 0.085 6.480 0.725 ;
        RECT 0.200 0.395 0.370 0.555 ;
        RECT 1.060 0.395 1.230 0.725 ;
        RECT 1.490 0.395 1.660 0.555 ;
        RECT 1.920 0.395 2.090 0.725 ;
        RECT 2.780 0.395 2.950 0.725 ;
        RECT 3.730 0.395 3.900 0.725 ;
        RECT 4.160 0.395 4.330 0.725 ;
        RECT 4.590 0.395 4.760 0.555 ;
        RECT 5.020 0.395 5.190 0.725 ;
        RECT 5.880 0.395 6.050 0.725 ;
        RECT 6.740 0.395 6.910 0.555 ;
        RECT 2.090 0.455 2.165 0.625 ;
        RECT 2.695 0.455 2.780 0.625 ;
        RECT 5.190 0.475 5.265 0.645 ;
        RECT 5.795 0.475 5.880 0.645 ;
        RECT 0.135 0.555 0.305 0.745 ;
        RECT 0.305 0.555 0.370 0.725 ;
        RECT 1.415 0.555 1.660 0.725 ;
        RECT 4.590 0.555 4.825 0.725 ;
        RECT 6.740 0.555 6.895 0.725 ;
        RECT 6.895 0.555 7.065 0.615 ;
        RECT 6.895 0.615 7.125 0.785 ;
        RECT 6.955 0.785 7.125 2.945 ;
        RECT 0.495 0.895 0.665 1.130 ;
        RECT 0.665 0.895 0.745 1.065 ;
        RECT 1.355 0.895 5.495 0.960 ;
        RECT 0.335 0.960 0.495 1.130 ;
        RECT 1.195 0.960 5.495 1.065 ;
        RECT 6.445 0.960 6.775 1.130 ;
        RECT 1.195 1.065 1.525 1.130 ;
        RECT 2.485 1.065 2.815 1.130 ;
        RECT 3.865 1.065 4.195 1.130 ;
        RECT 6.095 1.115 6.445 1.285 ;
        RECT 6.445 1.130 6.625 1.285 ;
        RECT 0.155 1.335 0.325 2.945 ;
        RECT 0.915 1.335 5.035 1.500 ;
        RECT 0.765 1.500 5.035 1.505 ;
        RECT 0.765 1.505 1.095 1.670 ;
        RECT 2.055 1.505 2.385 1.670 ;
        RECT 3.435 1.505 3.765 1.670 ;
        RECT 1.775 2.015 4.295 2.180 ;
        RECT 4.295 2.015 4.465 2.350 ;
        RECT 4.465 2.175 4.615 2.350 ;
        RECT 4.615 2.175 4.785 2.385 ;
        RECT 1.625 2.180 4.295 2.185 ;
        RECT 1.625 2.185 1.955 2.350 ;
        RECT 4.785 2.215 5.955 2.385 ;
        RECT 1.615 2.535 1.785 2.555 ;
        RECT 1.455 2.555 4.725 2.725 ;
        RECT 4.725 2.555 4.905 2.890 ;
        RECT 4.905 2.720 5.055 2.890 ;
        RECT 1.455 2.725 1.625 3.115 ;
        RECT 4.655 3.075 4.825 3.285 ;
        RECT 0.630 3.115 0.800 3.995 ;
        RECT 1.060 3.115 1.230 3.785 ;
        RECT 1.455 3.115 1.660 3.285 ;
        RECT 1.920 3.115 2.165 3.285 ;
        RECT 2.350 3.115 2.520 3.995 ;
        RECT 2.695 3.115 2.950 3.285 ;
        RECT 3.300 3.115 3.470 3.995 ;
        RECT 3.730 3.115 3.900 3.785 ;
        RECT 4.160 3.115 4.330 3.785 ;
        RECT 4.590 3.115 4.655 3.785 ;
        RECT 5.020 3.115 5.190 3.785 ;
        RECT 5.450 3.115 5.620 3.995 ;
        RECT 5.880 3.115 6.050 3.785 ;
        RECT 6.310 3.115 6.480 3.995 ;
        RECT 5.190 3.135 5.265 3.305 ;
        RECT 5.795 3.135 5.880 3.305 ;
        RECT 1.490 3.285 1.660 3.785 ;
        RECT 1.920 3.285 2.090 3.785 ;
        RECT 2.780 3.285 2.950 3.785 ;
        RECT 4.655 3.285 4.760 3.785 ;
        RECT 0.000 3.995 7.360 4.165 ;
      LAYER met1 ;
        RECT 1.935 0.395 2.225 0.470 ;
        RECT 2.635 0.395 2.925 0.685 ;
        RECT 5.035 0.415 5.325 0.490 ;
        RECT 5.735 0.415 6.025 0.705 ;
        RECT 1.935 0.470 2.635 0.610 ;
        RECT 5.035 0.490 5.735 0.630 ;
        RECT 1.355 0.495 1.645 0.785 ;
        RECT 4.595 0.495 4.885 0.785 ;
        RECT 0.590 0.570 1.355 0.710 ;
        RECT 1.935 0.610 2.225 0.685 ;
        RECT 5.035 0.630 5.325 0.705 ;
        RECT 0.590 0.710 0.805 0.835 ;
        RECT 1.490 0.785 1.630 1.270 ;
        RECT 4.690 0.785 4.830 2.170 ;
        RECT 0.515 0.835 0.805 1.125 ;
        RECT 6.035 1.055 6.325 1.345 ;
        RECT 1.630 1.130 1.770 2.475 ;
        RECT 6.050 1.345 6.190 1.630 ;
        RECT 5.590 1.490 5.730 2.310 ;
        RECT 5.730 1.490 6.050 1.630 ;
        RECT 4.690 2.170 5.590 2.310 ;
        RECT 4.670 2.310 4.830 2.450 ;
        RECT 4.670 2.450 4.810 3.015 ;
        RECT 1.555 2.475 1.845 2.765 ;
        RECT 4.595 3.015 4.885 3.305 ;
        RECT 1.935 3.055 2.225 3.130 ;
        RECT 2.635 3.055 2.925 3.345 ;
        RECT 5.035 3.075 5.325 3.150 ;
        RECT 5.735 3.075 6.025 3.365 ;
        RECT 1.935 3.130 2.635 3.270 ;
        RECT 5.035 3.150 5.735 3.290 ;
        RECT 1.935 3.270 2.225 3.345 ;
        RECT 5.035 3.290 5.325 3.365 ;
  END
END uca12t_fa_1

MACRO uca12t_fill_1
  CLASS CORE SPACER ;
  FOREIGN uca12t_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 3.995 0.460 4.165 ;
  END
END uca12t_fill_1

MACRO uca12t_inv_1
  CLASS CORE ;
  FOREIGN uca12t_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.340 0.325 2.965 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 0.340 1.235 2.965 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.555 0.085 0.725 1.010 ;
        RECT 0.555 1.955 0.725 3.995 ;
        RECT 0.000 3.995 1.380 4.165 ;
  END
END uca12t_inv_1

MACRO uca12t_sdff_1
  CLASS CORE ;
  FOREIGN uca12t_sdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.960 3.240 1.130 ;
        RECT 2.905 1.130 3.160 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.250 2.465 1.695 2.720 ;
        RECT 1.170 2.720 1.695 2.890 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 0.395 7.695 3.785 ;
    END
  END Q
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.445 1.850 1.500 ;
        RECT 1.525 1.500 1.930 1.670 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.390 1.445 0.595 1.670 ;
        RECT 0.595 1.445 0.775 1.675 ;
        RECT 0.310 1.500 0.390 1.670 ;
        RECT 0.595 1.675 0.925 1.840 ;
      LAYER met1 ;
        RECT 1.975 1.055 2.265 1.345 ;
        RECT 0.690 1.130 1.975 1.270 ;
        RECT 0.690 1.270 0.830 1.415 ;
        RECT 0.545 1.415 0.835 1.705 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 3.995 0.315 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.740 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
        RECT 0.605 0.085 0.775 0.725 ;
        RECT 2.255 0.085 2.425 0.725 ;
        RECT 3.205 0.085 3.375 0.725 ;
        RECT 5.375 0.085 5.545 0.725 ;
        RECT 7.095 0.085 7.265 0.725 ;
        RECT 7.955 0.085 8.125 0.725 ;
        RECT 0.175 0.395 0.345 0.555 ;
        RECT 1.035 0.395 1.205 0.725 ;
        RECT 1.465 0.395 1.635 0.725 ;
        RECT 2.775 0.395 2.945 0.725 ;
        RECT 3.635 0.395 3.805 0.725 ;
        RECT 4.155 0.395 4.325 0.725 ;
        RECT 4.585 0.395 4.755 0.725 ;
        RECT 5.805 0.395 5.975 0.555 ;
        RECT 6.235 0.395 6.405 0.555 ;
        RECT 6.665 0.395 6.835 0.725 ;
        RECT 8.385 0.395 8.555 0.555 ;
        RECT 2.945 0.535 3.025 0.705 ;
        RECT 3.805 0.535 3.985 0.725 ;
        RECT 0.175 0.555 0.425 0.725 ;
        RECT 1.635 0.555 1.805 0.725 ;
        RECT 4.755 0.555 4.925 0.615 ;
        RECT 5.715 0.555 5.975 0.725 ;
        RECT 6.235 0.555 6.315 0.725 ;
        RECT 6.315 0.555 6.485 0.745 ;
        RECT 8.315 0.555 8.555 0.725 ;
        RECT 4.755 0.615 4.985 0.785 ;
        RECT 0.255 0.725 0.425 1.025 ;
        RECT 3.815 0.725 3.985 1.135 ;
        RECT 4.815 0.785 4.985 0.875 ;
        RECT 4.815 0.875 5.035 1.045 ;
        RECT 5.035 0.875 5.205 1.065 ;
        RECT 0.425 0.895 0.925 0.960 ;
        RECT 5.205 0.895 5.685 0.960 ;
        RECT 7.875 0.895 8.090 1.065 ;
        RECT 8.090 0.895 8.265 1.130 ;
        RECT 0.425 0.960 1.070 1.025 ;
        RECT 2.020 0.960 2.350 1.130 ;
        RECT 4.290 0.960 4.620 1.130 ;
        RECT 5.205 0.960 5.840 1.065 ;
        RECT 6.370 0.960 6.700 1.130 ;
        RECT 8.265 0.960 8.420 1.130 ;
        RECT 0.255 1.025 0.740 1.065 ;
        RECT 0.740 1.025 0.900 1.130 ;
        RECT 0.900 1.025 0.915 1.200 ;
        RECT 0.915 1.025 1.085 1.095 ;
        RECT 5.510 1.065 5.840 1.130 ;
        RECT 0.915 1.095 1.125 1.265 ;
        RECT 6.315 1.115 6.370 1.285 ;
        RECT 2.035 1.130 2.205 1.285 ;
        RECT 4.295 1.130 4.465 1.975 ;
        RECT 5.590 1.130 5.760 2.720 ;
        RECT 6.370 1.130 6.545 1.285 ;
        RECT 3.815 1.135 4.045 1.305 ;
        RECT 3.415 1.195 3.585 1.500 ;
        RECT 5.155 1.255 5.220 1.605 ;
        RECT 5.220 1.255 5.235 2.430 ;
        RECT 5.235 1.255 5.325 2.465 ;
        RECT 6.955 1.255 7.130 1.500 ;
        RECT 7.130 1.255 7.325 1.425 ;
        RECT 0.955 1.265 1.125 1.335 ;
        RECT 3.875 1.305 4.045 2.315 ;
        RECT 0.955 1.335 1.095 1.505 ;
        RECT 1.095 1.335 1.265 1.645 ;
        RECT 8.295 1.335 8.465 3.115 ;
        RECT 4.740 1.420 4.910 1.750 ;
        RECT 5.325 1.420 5.390 2.255 ;
        RECT 4.635 1.475 4.740 1.645 ;
        RECT 3.340 1.500 3.670 1.670 ;
        RECT 5.940 1.500 6.270 1.555 ;
        RECT 6.800 1.500 7.130 1.670 ;
        RECT 5.935 1.555 6.270 1.655 ;
        RECT 5.935 1.655 6.285 1.675 ;
        RECT 3.415 1.670 3.585 2.345 ;
        RECT 5.935 1.675 6.465 1.725 ;
        RECT 6.115 1.725 6.465 1.835 ;
        RECT 6.115 1.835 6.625 1.845 ;
        RECT 0.595 1.840 0.925 1.845 ;
        RECT 0.755 1.845 0.925 2.180 ;
        RECT 6.295 1.845 6.455 2.005 ;
        RECT 6.455 1.845 6.625 2.025 ;
        RECT 6.625 1.855 6.645 2.025 ;
        RECT 4.295 1.975 4.580 2.145 ;
        RECT 4.580 1.975 4.655 2.210 ;
        RECT 4.655 1.975 4.740 2.270 ;
        RECT 4.740 1.975 4.830 2.430 ;
        RECT 5.955 2.015 6.125 2.180 ;
        RECT 6.475 2.025 6.645 2.720 ;
        RECT 4.830 2.035 4.905 2.100 ;
        RECT 4.830 2.100 4.910 2.430 ;
        RECT 0.740 2.180 1.070 2.350 ;
        RECT 5.940 2.180 6.270 2.350 ;
        RECT 5.325 2.255 5.405 2.465 ;
        RECT 3.875 2.315 4.135 2.485 ;
        RECT 4.135 2.315 4.305 2.925 ;
        RECT 4.305 2.515 4.465 2.720 ;
        RECT 2.020 2.720 2.350 2.775 ;
        RECT 4.305 2.720 4.620 2.890 ;
        RECT 5.510 2.720 5.840 2.775 ;
        RECT 6.370 2.720 6.700 2.890 ;
        RECT 3.655 2.755 4.135 2.925 ;
        RECT 1.875 2.775 2.350 2.890 ;
        RECT 4.795 2.775 4.965 3.075 ;
        RECT 4.965 2.775 5.840 2.890 ;
        RECT 1.875 2.890 2.205 2.945 ;
        RECT 4.965 2.890 5.685 2.945 ;
        RECT 3.655 2.925 3.825 3.115 ;
        RECT 1.875 2.945 2.045 3.045 ;
        RECT 0.255 3.015 0.425 3.285 ;
        RECT 4.755 3.075 4.925 3.285 ;
        RECT 4.925 3.075 4.965 3.245 ;
        RECT 6.315 3.075 6.485 3.285 ;
        RECT 3.995 3.095 4.165 3.285 ;
        RECT 0.175 3.115 0.255 3.785 ;
        RECT 0.605 3.115 0.775 3.995 ;
        RECT 1.035 3.115 1.205 3.785 ;
        RECT 1.465 3.115 1.635 3.785 ;
        RECT 2.255 3.115 2.425 3.995 ;
        RECT 2.775 3.115 3.025 3.285 ;
        RECT 3.205 3.115 3.375 3.995 ;
        RECT 3.635 3.115 3.825 3.285 ;
        RECT 4.165 3.115 4.325 3.285 ;
        RECT 4.585 3.115 4.755 3.785 ;
        RECT 5.375 3.115 5.545 3.995 ;
        RECT 5.715 3.115 5.975 3.285 ;
        RECT 6.235 3.115 6.315 3.785 ;
        RECT 6.665 3.115 6.835 3.785 ;
        RECT 7.095 3.115 7.265 3.995 ;
        RECT 7.955 3.115 8.125 3.995 ;
        RECT 8.295 3.115 8.555 3.285 ;
        RECT 0.255 3.285 0.345 3.785 ;
        RECT 2.775 3.285 2.945 3.785 ;
        RECT 3.635 3.285 3.805 3.785 ;
        RECT 4.155 3.285 4.325 3.785 ;
        RECT 5.805 3.285 5.975 3.785 ;
        RECT 6.315 3.285 6.405 3.785 ;
        RECT 8.385 3.285 8.555 3.785 ;
        RECT 1.635 3.315 1.805 3.485 ;
        RECT 0.000 3.995 8.740 4.165 ;
      LAYER met1 ;
        RECT 2.795 0.475 3.085 0.765 ;
        RECT 1.575 0.495 1.865 0.785 ;
        RECT 4.095 0.495 4.385 0.785 ;
        RECT 5.655 0.495 5.945 0.785 ;
        RECT 8.255 0.495 8.545 0.570 ;
        RECT 6.255 0.515 6.545 0.805 ;
        RECT 3.830 0.570 4.095 0.785 ;
        RECT 5.530 0.570 5.655 0.785 ;
        RECT 8.250 0.570 8.545 0.785 ;
        RECT 2.890 0.765 3.085 0.930 ;
        RECT 1.865 0.770 2.550 0.910 ;
        RECT 6.545 0.770 6.830 0.910 ;
        RECT 1.650 0.785 1.865 0.910 ;
        RECT 3.830 0.785 3.970 0.850 ;
        RECT 5.530 0.785 5.670 0.990 ;
        RECT 8.250 0.785 8.390 1.270 ;
        RECT 3.085 0.790 3.290 0.930 ;
        RECT 3.290 0.790 3.355 1.350 ;
        RECT 3.355 0.790 3.430 1.425 ;
        RECT 6.330 0.805 6.545 0.910 ;
        RECT 7.815 0.835 8.105 1.125 ;
        RECT 3.810 0.850 3.970 0.870 ;
        RECT 3.790 0.870 3.970 0.990 ;
        RECT 2.410 0.910 2.550 1.830 ;
        RECT 6.690 0.910 7.815 1.050 ;
        RECT 3.790 0.990 3.950 1.010 ;
        RECT 5.510 0.990 5.630 1.170 ;
        RECT 5.630 0.990 5.650 1.150 ;
        RECT 5.650 0.990 5.670 1.130 ;
        RECT 3.790 1.010 3.930 3.035 ;
        RECT 5.490 1.010 5.510 1.170 ;
        RECT 5.230 1.030 5.490 1.170 ;
        RECT 6.690 1.050 6.830 1.490 ;
        RECT 6.255 1.055 6.545 1.345 ;
        RECT 3.430 1.135 3.645 1.425 ;
        RECT 5.190 1.170 5.385 1.485 ;
        RECT 5.095 1.195 5.190 1.485 ;
        RECT 7.095 1.195 7.385 1.270 ;
        RECT 7.095 1.270 8.235 1.410 ;
        RECT 8.235 1.270 8.450 1.565 ;
        RECT 8.450 1.275 8.525 1.565 ;
        RECT 6.330 1.345 6.470 1.530 ;
        RECT 7.095 1.410 7.385 1.485 ;
        RECT 1.035 1.415 1.325 1.705 ;
        RECT 4.575 1.415 4.865 1.610 ;
        RECT 6.610 1.490 6.830 1.630 ;
        RECT 5.875 1.495 6.165 1.785 ;
        RECT 6.310 1.530 6.470 1.670 ;
        RECT 3.210 1.570 3.790 1.710 ;
        RECT 5.530 1.570 5.875 1.710 ;
        RECT 4.150 1.610 4.865 1.630 ;
        RECT 4.150 1.630 5.530 1.710 ;
        RECT 6.610 1.630 6.750 2.490 ;
        RECT 6.310 1.670 6.450 2.090 ;
        RECT 1.110 1.705 1.250 2.890 ;
        RECT 3.210 1.710 3.350 1.970 ;
        RECT 4.150 1.710 5.670 1.750 ;
        RECT 4.150 1.750 4.290 2.255 ;
        RECT 4.510 1.750 5.670 1.770 ;
        RECT 2.410 1.830 3.210 1.970 ;
        RECT 4.725 1.910 5.730 1.950 ;
        RECT 4.515 1.915 4.725 1.950 ;
        RECT 4.515 1.950 6.310 1.990 ;
        RECT 2.250 1.970 2.550 2.110 ;
        RECT 4.510 1.990 5.590 2.050 ;
        RECT 5.590 1.990 6.310 2.090 ;
        RECT 4.510 2.050 4.870 2.055 ;
        RECT 4.510 2.055 4.805 2.205 ;
        RECT 5.895 2.090 6.185 2.245 ;
        RECT 2.250 2.110 2.390 3.250 ;
        RECT 3.355 2.115 3.645 2.405 ;
        RECT 4.510 2.205 4.650 2.830 ;
        RECT 5.175 2.235 5.465 2.310 ;
        RECT 4.075 2.255 4.365 2.545 ;
        RECT 5.175 2.310 5.610 2.450 ;
        RECT 5.610 2.310 5.750 2.530 ;
        RECT 6.330 2.350 6.610 2.490 ;
        RECT 5.750 2.390 5.870 3.055 ;
        RECT 3.430 2.405 3.570 3.470 ;
        RECT 5.175 2.450 5.465 2.525 ;
        RECT 6.330 2.490 6.470 3.015 ;
        RECT 5.730 2.530 5.750 3.345 ;
        RECT 4.370 2.690 4.510 3.610 ;
        RECT 1.815 2.815 2.105 3.105 ;
        RECT 1.110 2.890 1.815 3.030 ;
        RECT 0.195 2.955 0.485 3.030 ;
        RECT 6.255 3.015 6.545 3.305 ;
        RECT 0.195 3.030 0.485 3.245 ;
        RECT 0.485 3.030 1.250 3.170 ;
        RECT 3.790 3.035 4.225 3.250 ;
        RECT 2.795 3.055 3.085 3.130 ;
        RECT 5.655 3.055 5.730 3.345 ;
        RECT 5.750 3.055 5.945 3.345 ;
        RECT 2.795 3.130 3.430 3.270 ;
        RECT 1.650 3.250 1.865 3.545 ;
        RECT 1.865 3.250 2.390 3.390 ;
        RECT 3.935 3.250 4.225 3.325 ;
        RECT 1.575 3.255 1.650 3.545 ;
        RECT 2.795 3.270 3.085 3.345 ;
        RECT 3.430 3.470 4.370 3.610 ;
  END
END uca12t_sdff_1

MACRO uca12t_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN uca12t_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE uca12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.085 0.315 1.130 ;
        RECT 0.145 2.350 0.315 3.995 ;
        RECT 0.000 3.995 0.460 4.165 ;
  END
END uca12t_tap_1

END LIBRARY
