VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE obcore
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END obcore

MACRO ob_inv_1
  CLASS CORE ;
  FOREIGN ob_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN A
    ANTENNAGATEAREA 0.2490 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.130 0.325 1.460 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 0.380 0.805 1.010 ;
        RECT 0.610 1.580 0.805 2.905 ;
        RECT 0.635 0.840 0.805 1.750 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.960 0.085 ;
        RECT 0.000 3.245 0.960 3.415 ;
        RECT 0.180 0.000 0.350 0.710 ;
        RECT 0.180 1.895 0.350 3.330 ;
  END
END ob_inv_1

MACRO ob_dlxtp_1
  CLASS CORE ;
  FOREIGN ob_dlxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN D
    ANTENNAGATEAREA 0.1830 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.915 1.130 3.085 1.460 ;
        RECT 2.915 1.210 3.205 1.380 ;
        RECT 3.035 1.210 3.205 1.750 ;
    END
  END D
  PIN GATE
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.105 1.580 5.605 1.750 ;
    END
  END GATE
  PIN Q
    ANTENNADIFFAREA 0.6474 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 2.320 3.905 2.490 ;
        RECT 3.735 0.380 3.905 2.905 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 5.760 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 5.760 3.575 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.760 0.085 ;
        RECT 0.000 3.245 5.760 3.415 ;
        RECT 0.155 0.320 0.350 1.010 ;
        RECT 0.155 0.840 1.045 1.010 ;
        RECT 0.155 1.580 0.325 2.490 ;
        RECT 0.155 1.580 1.045 1.750 ;
        RECT 0.155 2.320 0.350 2.875 ;
        RECT 0.315 1.210 0.645 1.380 ;
        RECT 0.635 0.000 0.805 0.620 ;
        RECT 0.635 2.585 0.805 3.330 ;
        RECT 0.875 0.840 1.045 1.750 ;
        RECT 1.215 0.290 1.385 2.915 ;
        RECT 1.555 1.130 1.725 1.460 ;
        RECT 1.555 1.870 1.725 2.860 ;
        RECT 1.895 0.290 2.065 2.915 ;
        RECT 2.235 0.470 2.405 1.170 ;
        RECT 2.235 1.870 2.405 2.200 ;
        RECT 2.575 0.320 2.745 2.875 ;
        RECT 3.155 0.000 3.325 0.650 ;
        RECT 3.155 2.225 3.325 3.330 ;
        RECT 3.395 0.840 3.565 1.460 ;
        RECT 4.075 0.470 4.585 0.640 ;
        RECT 4.075 2.690 4.585 2.860 ;
        RECT 4.415 0.320 4.585 2.975 ;
        RECT 4.755 0.840 4.925 2.120 ;
        RECT 4.755 0.840 5.570 1.010 ;
        RECT 4.755 1.950 5.570 2.120 ;
        RECT 4.970 0.000 5.140 0.650 ;
        RECT 4.970 2.305 5.140 3.330 ;
        RECT 5.400 0.320 5.570 1.010 ;
        RECT 5.400 1.950 5.570 2.975 ;
      LAYER met1 ;
        RECT 0.335 1.180 0.625 1.410 ;
        RECT 0.410 0.855 0.550 1.365 ;
        RECT 0.410 0.855 3.550 0.995 ;
        RECT 1.495 1.180 1.785 1.410 ;
        RECT 1.495 2.660 1.785 2.890 ;
        RECT 1.570 1.225 1.710 2.105 ;
        RECT 1.570 1.965 4.910 2.105 ;
        RECT 1.610 2.705 4.230 2.845 ;
        RECT 1.835 0.810 2.125 1.040 ;
        RECT 2.175 0.440 2.465 0.670 ;
        RECT 2.175 1.920 2.465 2.150 ;
        RECT 2.250 0.485 4.230 0.625 ;
        RECT 3.335 0.810 3.625 1.040 ;
        RECT 4.015 0.440 4.305 0.670 ;
        RECT 4.015 2.660 4.305 2.890 ;
        RECT 4.695 1.920 4.985 2.150 ;
  END
END ob_dlxtp_1

MACRO ob_dlxtn_1
  CLASS CORE ;
  FOREIGN ob_dlxtn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN D
    ANTENNAGATEAREA 0.1830 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.210 2.725 1.750 ;
        RECT 2.555 1.210 2.835 1.380 ;
        RECT 2.665 1.130 2.835 1.460 ;
    END
  END D
  PIN GATE_N
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.995 1.010 ;
        RECT 0.825 0.840 0.995 1.170 ;
    END
  END GATE_N
  PIN Q
    ANTENNADIFFAREA 0.6474 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.845 0.380 2.015 2.905 ;
        RECT 1.845 2.320 2.245 2.490 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 5.760 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 5.760 3.575 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.760 0.085 ;
        RECT 0.000 3.245 5.760 3.415 ;
        RECT 0.155 0.320 0.350 0.650 ;
        RECT 0.155 0.470 0.325 1.380 ;
        RECT 0.155 1.950 0.350 2.975 ;
        RECT 0.155 1.950 0.995 2.120 ;
        RECT 0.315 1.580 1.335 1.750 ;
        RECT 0.610 0.000 0.780 0.650 ;
        RECT 0.610 2.305 0.780 3.330 ;
        RECT 1.165 0.320 1.335 2.975 ;
        RECT 1.165 0.470 1.675 0.640 ;
        RECT 1.165 2.690 1.675 2.860 ;
        RECT 2.185 0.840 2.355 1.460 ;
        RECT 2.425 0.000 2.595 0.650 ;
        RECT 2.425 2.225 2.595 3.330 ;
        RECT 3.005 0.320 3.175 2.875 ;
        RECT 3.345 0.470 3.515 1.170 ;
        RECT 3.345 1.870 3.515 2.200 ;
        RECT 3.685 0.290 3.855 2.915 ;
        RECT 4.025 1.130 4.195 1.460 ;
        RECT 4.025 1.870 4.195 2.860 ;
        RECT 4.365 0.290 4.535 2.915 ;
        RECT 4.705 0.840 4.875 2.120 ;
        RECT 4.705 0.840 5.570 1.010 ;
        RECT 4.705 1.950 5.600 2.120 ;
        RECT 4.945 0.000 5.115 0.620 ;
        RECT 4.945 2.585 5.115 3.330 ;
        RECT 5.105 1.210 5.435 1.380 ;
        RECT 5.400 0.320 5.570 1.010 ;
        RECT 5.400 2.320 5.570 2.875 ;
        RECT 5.400 2.320 5.600 2.490 ;
        RECT 5.430 1.950 5.600 2.490 ;
      LAYER met1 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.920 0.385 2.150 ;
        RECT 0.170 1.225 0.310 2.105 ;
        RECT 0.765 1.920 1.055 2.150 ;
        RECT 0.840 1.965 4.180 2.105 ;
        RECT 1.445 0.440 1.735 0.670 ;
        RECT 1.445 2.660 1.735 2.890 ;
        RECT 1.520 0.485 3.500 0.625 ;
        RECT 1.520 2.705 4.150 2.845 ;
        RECT 2.125 0.810 2.415 1.040 ;
        RECT 2.200 0.855 5.340 0.995 ;
        RECT 3.285 0.440 3.575 0.670 ;
        RECT 3.285 1.920 3.575 2.150 ;
        RECT 3.625 0.810 3.915 1.040 ;
        RECT 3.965 1.180 4.255 1.410 ;
        RECT 3.965 2.660 4.255 2.890 ;
        RECT 4.040 1.225 4.180 2.105 ;
        RECT 5.125 1.180 5.415 1.410 ;
        RECT 5.200 0.855 5.340 1.365 ;
  END
END ob_dlxtn_1

MACRO ob_dlclkp_1
  CLASS CORE ;
  FOREIGN ob_dlclkp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN CLK
    ANTENNAGATEAREA 0.4470 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.210 6.085 1.380 ;
        RECT 5.910 1.130 6.080 1.460 ;
        RECT 5.915 1.210 6.085 2.120 ;
    END
  END CLK
  PIN GATE
    ANTENNAGATEAREA 0.2100 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 1.045 1.380 ;
        RECT 0.875 1.130 1.045 1.460 ;
    END
  END GATE
  PIN GCLK
    ANTENNADIFFAREA 0.6474 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.415 0.380 4.585 2.905 ;
        RECT 4.415 0.470 4.645 0.640 ;
    END
  END GCLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 6.240 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 6.240 3.575 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.240 0.085 ;
        RECT 0.000 3.245 6.240 3.415 ;
        RECT 0.155 0.320 0.350 0.650 ;
        RECT 0.155 0.470 0.325 1.010 ;
        RECT 0.155 2.305 0.350 2.975 ;
        RECT 0.315 1.580 0.645 1.750 ;
        RECT 0.395 1.580 0.565 2.120 ;
        RECT 0.395 1.950 1.045 2.120 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.305 0.805 3.330 ;
        RECT 1.215 0.320 1.385 2.875 ;
        RECT 1.555 0.840 1.725 1.170 ;
        RECT 1.555 1.500 1.725 1.830 ;
        RECT 1.895 0.290 2.065 2.915 ;
        RECT 2.235 1.130 2.405 1.460 ;
        RECT 2.235 1.870 2.405 2.490 ;
        RECT 2.575 0.290 2.745 2.915 ;
        RECT 2.915 0.840 3.085 1.170 ;
        RECT 2.915 0.840 3.905 1.010 ;
        RECT 3.035 1.950 3.565 2.120 ;
        RECT 3.155 0.000 3.325 0.620 ;
        RECT 3.155 2.585 3.325 3.330 ;
        RECT 3.395 1.870 3.565 2.200 ;
        RECT 3.735 0.320 3.905 2.875 ;
        RECT 3.735 1.580 4.245 1.750 ;
        RECT 4.755 0.840 4.925 2.120 ;
        RECT 4.755 0.840 5.605 1.010 ;
        RECT 4.755 1.950 5.605 2.120 ;
        RECT 4.995 0.000 5.165 0.650 ;
        RECT 4.995 2.305 5.165 3.330 ;
        RECT 5.155 1.210 5.485 1.380 ;
        RECT 5.235 1.210 5.405 1.750 ;
        RECT 5.435 0.470 5.605 1.010 ;
        RECT 5.435 0.470 6.050 0.640 ;
        RECT 5.435 1.950 5.620 2.975 ;
        RECT 5.880 0.320 6.050 0.650 ;
        RECT 5.880 2.305 6.050 3.330 ;
      LAYER met1 ;
        RECT 0.095 0.810 0.385 1.040 ;
        RECT 0.095 2.290 0.385 2.520 ;
        RECT 0.170 0.855 0.310 2.475 ;
        RECT 0.170 0.855 1.710 0.995 ;
        RECT 0.170 2.335 2.390 2.475 ;
        RECT 0.815 1.920 1.105 2.150 ;
        RECT 0.890 1.965 1.370 2.105 ;
        RECT 1.105 1.920 1.230 2.105 ;
        RECT 1.230 1.595 1.370 2.105 ;
        RECT 1.230 1.595 2.390 1.735 ;
        RECT 1.370 1.595 1.495 1.780 ;
        RECT 1.495 0.810 1.785 1.040 ;
        RECT 1.495 1.550 1.785 1.780 ;
        RECT 1.835 1.920 2.125 2.150 ;
        RECT 1.910 1.965 3.190 2.105 ;
        RECT 2.175 1.180 2.465 1.410 ;
        RECT 2.175 2.290 2.465 2.520 ;
        RECT 2.250 1.225 2.390 1.735 ;
        RECT 2.250 1.225 5.820 1.365 ;
        RECT 2.975 1.920 3.265 2.150 ;
        RECT 4.015 1.550 4.305 1.780 ;
        RECT 4.090 1.595 5.390 1.735 ;
        RECT 5.175 1.550 5.465 1.780 ;
        RECT 5.605 1.180 5.895 1.410 ;
  END
END ob_dlclkp_1

MACRO ob_tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN ob_tapvpwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.155 0.000 0.325 1.065 ;
        RECT 0.155 2.255 0.325 3.330 ;
  END
END ob_tapvpwrvgnd_1

MACRO ob_fill_1
  CLASS CORE SPACER ;
  FOREIGN ob_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
END ob_fill_1

END LIBRARY
