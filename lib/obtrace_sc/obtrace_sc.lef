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
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN D
    ANTENNAGATEAREA 0.1380 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 1.045 1.010 ;
        RECT 0.875 0.840 1.045 1.170 ;
    END
  END D
  PIN GATE
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.210 3.565 1.380 ;
        RECT 3.395 1.130 3.565 1.460 ;
    END
  END GATE
  PIN Q
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.380 5.620 0.710 ;
        RECT 5.435 0.470 5.865 0.640 ;
        RECT 5.435 1.895 5.620 2.905 ;
        RECT 5.435 1.950 5.865 2.120 ;
        RECT 5.620 0.470 5.695 0.710 ;
        RECT 5.620 1.895 5.695 2.120 ;
        RECT 5.695 0.470 5.865 2.120 ;
    END
  END Q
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
        RECT 0.155 1.950 0.325 2.490 ;
        RECT 0.155 2.305 0.350 2.975 ;
        RECT 0.315 1.580 1.045 1.750 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.545 0.805 3.330 ;
        RECT 0.875 1.580 1.045 2.120 ;
        RECT 1.215 0.320 1.385 2.875 ;
        RECT 1.555 1.130 1.725 1.460 ;
        RECT 1.555 1.870 1.725 2.860 ;
        RECT 1.895 0.290 2.065 2.915 ;
        RECT 1.895 2.690 2.405 2.860 ;
        RECT 2.235 0.470 2.405 1.090 ;
        RECT 2.235 1.500 2.405 1.830 ;
        RECT 2.235 2.320 2.405 2.860 ;
        RECT 2.575 0.290 2.745 2.915 ;
        RECT 2.915 1.790 3.085 2.120 ;
        RECT 2.915 1.950 3.565 2.120 ;
        RECT 3.155 0.000 3.325 0.620 ;
        RECT 3.155 2.585 3.325 3.330 ;
        RECT 3.515 0.470 3.905 0.640 ;
        RECT 3.515 2.690 3.905 2.860 ;
        RECT 3.735 0.320 3.905 2.975 ;
        RECT 4.075 1.950 4.585 2.120 ;
        RECT 4.415 0.320 4.585 2.875 ;
        RECT 4.755 1.130 4.925 2.120 ;
        RECT 4.755 1.210 5.405 1.380 ;
        RECT 4.995 0.000 5.165 0.650 ;
        RECT 4.995 2.545 5.165 3.330 ;
        RECT 5.235 1.130 5.405 1.460 ;
      LAYER met1 ;
        RECT 0.095 0.810 0.385 1.040 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 2.465 1.780 ;
        RECT 0.095 1.920 0.385 2.150 ;
        RECT 0.125 0.810 0.355 2.150 ;
        RECT 0.815 1.920 1.785 2.150 ;
        RECT 1.495 1.180 1.785 1.410 ;
        RECT 1.495 2.660 3.745 2.890 ;
        RECT 1.525 1.180 1.755 1.780 ;
        RECT 2.175 0.440 3.745 0.670 ;
        RECT 2.175 2.290 4.985 2.520 ;
        RECT 3.335 1.920 4.305 2.150 ;
        RECT 4.695 1.920 4.985 2.150 ;
        RECT 4.725 1.920 4.955 2.520 ;
  END
END ob_dlxtp_1

MACRO ob_dlxtn_1
  CLASS CORE ;
  FOREIGN ob_dlxtn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN D
    ANTENNAGATEAREA 0.1380 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.210 1.045 1.380 ;
        RECT 0.875 1.130 1.045 1.460 ;
    END
  END D
  PIN GATE_N
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.840 3.565 1.010 ;
        RECT 3.395 0.840 3.565 1.170 ;
    END
  END GATE_N
  PIN Q
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 0.380 5.620 0.710 ;
        RECT 5.435 0.470 5.865 0.640 ;
        RECT 5.435 1.895 5.620 2.905 ;
        RECT 5.435 1.950 5.865 2.120 ;
        RECT 5.620 0.470 5.695 0.710 ;
        RECT 5.620 1.895 5.695 2.120 ;
        RECT 5.695 0.470 5.865 2.120 ;
    END
  END Q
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
        RECT 0.155 0.470 0.325 1.380 ;
        RECT 0.155 2.305 0.350 2.975 ;
        RECT 0.395 1.790 0.565 2.120 ;
        RECT 0.395 1.950 1.045 2.120 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.545 0.805 3.330 ;
        RECT 1.215 0.320 1.385 2.875 ;
        RECT 1.555 1.130 1.725 1.460 ;
        RECT 1.555 1.870 1.725 2.490 ;
        RECT 1.895 0.290 2.065 2.915 ;
        RECT 1.895 2.690 2.405 2.860 ;
        RECT 2.235 0.470 2.405 1.090 ;
        RECT 2.235 1.870 2.405 2.200 ;
        RECT 2.575 0.290 2.745 2.915 ;
        RECT 2.915 1.500 3.085 1.830 ;
        RECT 2.915 1.580 3.565 1.750 ;
        RECT 3.155 0.000 3.325 0.620 ;
        RECT 3.155 2.585 3.325 3.330 ;
        RECT 3.395 1.950 3.905 2.120 ;
        RECT 3.735 0.320 3.905 2.975 ;
        RECT 4.075 1.580 4.585 1.750 ;
        RECT 4.075 1.950 4.245 2.860 ;
        RECT 4.415 0.320 4.585 2.875 ;
        RECT 4.755 1.130 4.925 2.120 ;
        RECT 4.755 1.210 5.405 1.380 ;
        RECT 4.995 0.000 5.165 0.650 ;
        RECT 4.995 2.545 5.165 3.330 ;
        RECT 5.235 1.130 5.405 1.460 ;
      LAYER met1 ;
        RECT 0.095 0.440 2.465 0.670 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 0.385 1.780 ;
        RECT 0.095 1.920 0.385 2.150 ;
        RECT 0.095 2.290 1.785 2.520 ;
        RECT 0.125 1.180 0.355 2.520 ;
        RECT 0.815 1.920 3.625 2.150 ;
        RECT 1.495 1.180 1.785 1.410 ;
        RECT 1.495 1.550 1.785 1.780 ;
        RECT 1.525 1.180 1.755 2.150 ;
        RECT 2.175 2.660 4.305 2.890 ;
        RECT 3.335 1.550 4.305 1.780 ;
        RECT 4.015 1.920 4.985 2.150 ;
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
        RECT 0.155 1.210 0.565 1.380 ;
        RECT 0.395 0.840 0.565 1.380 ;
        RECT 0.395 0.840 0.805 1.010 ;
    END
  END CLK
  PIN GATE
    ANTENNAGATEAREA 0.1380 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 1.045 1.750 ;
        RECT 0.875 1.500 1.045 1.830 ;
    END
  END GATE
  PIN GCLK
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.680 0.380 5.850 0.710 ;
        RECT 5.680 0.470 6.085 0.640 ;
        RECT 5.680 1.895 5.850 2.905 ;
        RECT 5.680 1.950 5.980 2.120 ;
        RECT 5.810 0.470 5.980 2.120 ;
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
        RECT 0.155 2.305 0.350 2.975 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.545 0.805 3.330 ;
        RECT 1.215 0.320 1.385 2.875 ;
        RECT 1.555 0.470 1.725 1.380 ;
        RECT 1.555 1.580 1.725 2.200 ;
        RECT 1.895 0.290 2.065 2.915 ;
        RECT 2.235 0.760 2.405 1.090 ;
        RECT 2.235 1.500 2.405 2.490 ;
        RECT 2.575 0.290 2.745 2.915 ;
        RECT 2.915 0.840 3.085 1.170 ;
        RECT 2.915 0.840 3.905 1.010 ;
        RECT 2.915 1.950 3.565 2.120 ;
        RECT 3.155 0.000 3.325 0.620 ;
        RECT 3.155 2.585 3.325 3.330 ;
        RECT 3.395 1.870 3.565 2.200 ;
        RECT 3.735 0.320 3.905 2.875 ;
        RECT 4.315 1.790 4.485 2.120 ;
        RECT 4.340 0.320 4.510 1.380 ;
        RECT 4.340 1.210 4.725 1.380 ;
        RECT 4.340 2.305 4.510 3.330 ;
        RECT 4.770 2.305 4.940 2.975 ;
        RECT 4.985 0.840 5.155 1.460 ;
        RECT 5.225 0.000 5.395 0.650 ;
        RECT 5.225 2.305 5.395 3.330 ;
        RECT 5.465 1.130 5.635 1.460 ;
      LAYER met1 ;
        RECT 0.095 0.440 1.785 0.670 ;
        RECT 0.095 2.290 2.465 2.520 ;
        RECT 0.575 0.810 3.385 1.040 ;
        RECT 1.055 1.180 1.345 1.410 ;
        RECT 1.055 1.550 1.785 1.780 ;
        RECT 1.085 0.810 1.315 1.780 ;
        RECT 1.495 1.180 2.465 1.410 ;
        RECT 1.835 1.920 3.145 2.150 ;
        RECT 2.175 1.550 2.465 1.780 ;
        RECT 2.205 1.180 2.435 1.780 ;
        RECT 3.095 1.180 4.225 1.410 ;
        RECT 3.125 0.810 3.355 1.410 ;
        RECT 3.675 0.810 5.215 1.040 ;
        RECT 3.935 1.550 4.225 1.780 ;
        RECT 3.935 1.920 4.545 2.150 ;
        RECT 3.965 1.180 4.195 2.150 ;
        RECT 4.495 1.180 5.695 1.410 ;
        RECT 4.710 1.550 5.000 1.780 ;
        RECT 4.710 1.920 5.000 2.150 ;
        RECT 4.710 2.290 5.000 2.520 ;
        RECT 4.740 1.180 4.970 2.520 ;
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
