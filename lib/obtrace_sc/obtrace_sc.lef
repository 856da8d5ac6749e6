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
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN Y
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 0.580 0.805 1.010 ;
        RECT 0.610 1.580 0.805 2.800 ;
        RECT 0.635 0.840 0.805 1.750 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.155 -0.085 0.350 0.085 ;
        RECT 0.155 3.245 0.350 3.415 ;
        RECT 0.180 -0.085 0.350 0.910 ;
        RECT 0.180 1.790 0.350 3.415 ;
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
        RECT 5.115 1.580 5.605 1.750 ;
        RECT 5.435 1.580 5.605 2.120 ;
    END
  END D
  PIN GATE
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.130 1.285 1.460 ;
    END
  END GATE
  PIN Q
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.790 0.350 2.860 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 6.240 3.570 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.155 0.470 0.350 0.910 ;
        RECT 0.395 1.130 0.565 1.460 ;
        RECT 0.395 1.210 0.805 1.380 ;
        RECT 0.565 1.210 0.635 1.460 ;
        RECT 0.635 -0.085 0.805 0.850 ;
        RECT 0.635 1.210 0.805 1.750 ;
        RECT 0.635 2.200 0.805 3.415 ;
        RECT 1.090 0.470 1.285 0.850 ;
        RECT 1.090 2.200 1.285 2.870 ;
        RECT 1.595 0.470 1.765 1.380 ;
        RECT 1.595 0.470 1.790 0.850 ;
        RECT 1.595 1.210 2.485 1.380 ;
        RECT 1.595 1.950 1.765 2.490 ;
        RECT 1.595 1.950 2.485 2.120 ;
        RECT 1.595 2.320 1.790 2.770 ;
        RECT 1.755 1.580 2.085 1.750 ;
        RECT 2.075 -0.085 2.245 0.820 ;
        RECT 2.075 2.480 2.245 3.415 ;
        RECT 2.315 1.130 2.485 2.120 ;
        RECT 2.555 0.470 2.725 0.820 ;
        RECT 2.555 0.470 3.205 0.640 ;
        RECT 2.555 2.320 2.725 2.810 ;
        RECT 2.555 2.320 3.205 2.490 ;
        RECT 2.675 0.640 2.845 0.915 ;
        RECT 2.735 0.640 2.960 0.840 ;
        RECT 2.795 0.840 2.965 2.490 ;
        RECT 2.795 0.840 3.205 1.010 ;
        RECT 2.885 0.640 3.055 0.710 ;
        RECT 2.905 0.710 3.035 0.875 ;
        RECT 3.035 0.470 3.205 1.010 ;
        RECT 3.035 2.320 3.205 2.810 ;
        RECT 3.195 1.210 3.525 1.380 ;
        RECT 3.195 1.950 3.525 2.120 ;
        RECT 3.275 1.580 3.445 2.120 ;
        RECT 3.515 0.470 3.755 0.820 ;
        RECT 3.515 0.470 4.165 0.640 ;
        RECT 3.515 2.320 3.685 2.860 ;
        RECT 3.515 2.320 4.165 2.490 ;
        RECT 3.755 0.470 3.925 2.490 ;
        RECT 3.925 0.470 4.165 0.850 ;
        RECT 3.995 2.320 4.165 2.770 ;
        RECT 4.155 1.950 4.485 2.120 ;
        RECT 4.235 1.130 4.405 1.460 ;
        RECT 4.475 0.470 4.715 0.850 ;
        RECT 4.475 0.470 5.125 0.640 ;
        RECT 4.475 2.320 4.645 2.770 ;
        RECT 4.475 2.320 5.125 2.490 ;
        RECT 4.715 0.470 4.885 2.490 ;
        RECT 4.885 0.470 5.125 0.850 ;
        RECT 4.955 2.320 5.125 2.770 ;
        RECT 5.435 -0.085 5.605 0.850 ;
        RECT 5.435 1.210 5.925 1.380 ;
        RECT 5.435 2.440 5.605 3.415 ;
        RECT 5.890 0.520 6.085 1.010 ;
        RECT 5.890 2.200 6.085 2.870 ;
        RECT 5.915 1.580 6.085 2.490 ;
      LAYER met1 ;
        RECT 0.095 0.440 0.385 0.670 ;
        RECT 0.095 0.810 0.385 1.040 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 0.385 1.780 ;
        RECT 0.095 1.920 0.385 2.150 ;
        RECT 0.125 0.440 0.355 2.150 ;
        RECT 0.575 1.550 0.865 1.780 ;
        RECT 0.575 1.920 1.825 2.150 ;
        RECT 0.575 2.290 0.865 2.520 ;
        RECT 0.575 2.660 3.745 2.890 ;
        RECT 0.605 1.550 0.835 2.890 ;
        RECT 1.055 0.440 3.025 0.670 ;
        RECT 1.055 2.290 2.305 2.520 ;
        RECT 1.535 1.550 2.065 1.780 ;
        RECT 1.565 1.550 1.795 2.150 ;
        RECT 2.015 1.920 2.545 2.150 ;
        RECT 2.045 1.920 2.275 2.520 ;
        RECT 2.255 1.550 3.025 1.780 ;
        RECT 2.285 1.550 2.515 2.150 ;
        RECT 2.735 0.810 5.665 1.040 ;
        RECT 2.735 1.180 3.025 1.410 ;
        RECT 2.735 1.920 4.465 2.150 ;
        RECT 2.765 0.440 2.995 2.150 ;
        RECT 3.215 1.180 3.505 1.410 ;
        RECT 3.215 1.550 3.985 1.780 ;
        RECT 3.245 0.810 3.475 1.410 ;
        RECT 3.695 1.180 4.705 1.410 ;
        RECT 3.725 1.180 3.955 1.780 ;
        RECT 4.415 1.550 4.945 1.780 ;
        RECT 4.445 1.180 4.675 1.780 ;
        RECT 4.655 1.920 4.945 2.150 ;
        RECT 4.655 2.290 4.945 2.520 ;
        RECT 4.655 2.660 6.145 2.890 ;
        RECT 4.685 1.550 4.915 2.890 ;
        RECT 5.375 1.180 5.665 1.410 ;
        RECT 5.405 0.810 5.635 1.410 ;
        RECT 5.855 0.810 6.145 1.040 ;
        RECT 5.855 1.180 6.145 1.410 ;
        RECT 5.855 1.550 6.145 1.780 ;
        RECT 5.885 0.810 6.115 1.780 ;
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
    ANTENNAGATEAREA 0.1380 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.950 1.045 2.120 ;
        RECT 0.795 1.580 1.125 1.750 ;
        RECT 0.875 1.580 1.045 2.120 ;
    END
  END D
  PIN GATE_N
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.210 3.685 1.750 ;
        RECT 3.515 1.210 4.005 1.380 ;
    END
  END GATE_N
  PIN Q
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.410 1.580 5.605 2.800 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.155 0.470 0.325 1.010 ;
        RECT 0.155 0.470 0.350 0.850 ;
        RECT 0.155 1.950 0.325 2.490 ;
        RECT 0.155 2.200 0.350 2.870 ;
        RECT 0.315 1.210 0.805 1.380 ;
        RECT 0.635 -0.085 0.805 0.850 ;
        RECT 0.635 2.440 0.805 3.415 ;
        RECT 1.115 0.470 1.285 1.380 ;
        RECT 1.115 0.470 1.765 0.640 ;
        RECT 1.115 2.320 1.285 2.770 ;
        RECT 1.115 2.320 1.765 2.490 ;
        RECT 1.595 0.470 1.765 0.850 ;
        RECT 1.595 1.130 1.765 1.460 ;
        RECT 1.595 1.950 2.245 2.120 ;
        RECT 1.595 2.320 1.765 2.770 ;
        RECT 2.075 0.470 2.245 1.010 ;
        RECT 2.075 1.210 2.245 2.120 ;
        RECT 2.075 1.210 2.565 1.380 ;
        RECT 2.075 2.320 2.245 2.810 ;
        RECT 2.555 0.470 2.725 1.010 ;
        RECT 2.555 0.470 3.205 0.640 ;
        RECT 2.555 1.870 2.725 2.200 ;
        RECT 2.555 1.950 5.125 2.120 ;
        RECT 2.555 2.480 2.725 2.860 ;
        RECT 2.555 2.690 3.205 2.860 ;
        RECT 3.035 0.470 3.205 0.820 ;
        RECT 3.035 1.130 3.205 1.460 ;
        RECT 3.035 2.320 3.205 2.860 ;
        RECT 3.515 -0.085 3.685 0.820 ;
        RECT 3.515 2.480 3.685 3.415 ;
        RECT 3.970 0.470 4.165 0.850 ;
        RECT 3.970 1.950 4.165 2.870 ;
        RECT 3.995 1.580 4.885 1.750 ;
        RECT 4.475 0.520 4.670 1.010 ;
        RECT 4.475 2.320 4.670 2.770 ;
        RECT 4.635 1.210 5.445 1.380 ;
        RECT 4.715 1.210 4.885 1.750 ;
        RECT 4.955 -0.085 5.125 0.850 ;
        RECT 4.955 2.440 5.125 3.415 ;
        RECT 5.410 0.470 5.605 0.910 ;
        RECT 5.435 0.470 5.605 1.010 ;
      LAYER met1 ;
        RECT 0.095 0.810 0.385 1.040 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 0.385 1.780 ;
        RECT 0.095 1.920 0.385 2.150 ;
        RECT 0.095 2.660 1.825 2.890 ;
        RECT 0.125 0.810 0.355 2.150 ;
        RECT 0.575 0.440 5.185 0.670 ;
        RECT 0.575 0.810 0.865 1.040 ;
        RECT 0.575 1.180 0.865 1.410 ;
        RECT 0.605 0.440 0.835 1.410 ;
        RECT 1.055 1.180 1.345 1.410 ;
        RECT 1.055 1.550 1.345 1.780 ;
        RECT 1.055 1.920 1.345 2.150 ;
        RECT 1.055 2.290 1.345 2.520 ;
        RECT 1.085 1.180 1.315 2.520 ;
        RECT 1.535 0.810 1.825 1.040 ;
        RECT 1.535 1.180 1.825 1.410 ;
        RECT 1.535 1.920 1.825 2.150 ;
        RECT 1.535 2.290 1.825 2.520 ;
        RECT 1.565 0.440 1.795 1.410 ;
        RECT 1.565 1.920 1.795 2.890 ;
        RECT 2.015 0.810 2.305 1.040 ;
        RECT 2.015 1.180 2.305 1.410 ;
        RECT 2.015 1.550 2.305 1.780 ;
        RECT 2.015 1.920 2.305 2.150 ;
        RECT 2.015 2.290 2.785 2.520 ;
        RECT 2.045 0.810 2.275 2.520 ;
        RECT 2.495 0.810 2.785 1.040 ;
        RECT 2.495 1.180 2.785 1.410 ;
        RECT 2.495 1.550 2.785 1.780 ;
        RECT 2.495 1.920 3.265 2.150 ;
        RECT 2.495 2.660 4.225 2.890 ;
        RECT 2.525 0.810 2.755 2.150 ;
        RECT 2.525 2.290 2.755 2.890 ;
        RECT 2.975 0.810 4.705 1.040 ;
        RECT 2.975 1.180 3.265 1.410 ;
        RECT 2.975 2.290 3.265 2.520 ;
        RECT 3.005 0.810 3.235 1.410 ;
        RECT 3.005 1.920 3.235 2.520 ;
        RECT 3.935 1.550 4.225 1.780 ;
        RECT 3.935 1.920 4.225 2.150 ;
        RECT 3.935 2.290 4.225 2.520 ;
        RECT 3.965 1.550 4.195 2.890 ;
        RECT 4.415 1.180 4.705 1.410 ;
        RECT 4.415 1.550 4.705 1.780 ;
        RECT 4.415 1.920 4.705 2.150 ;
        RECT 4.415 2.290 4.705 2.520 ;
        RECT 4.445 0.810 4.675 2.520 ;
        RECT 4.895 0.810 5.185 1.040 ;
        RECT 4.895 1.180 5.185 1.410 ;
        RECT 4.895 1.550 5.185 1.780 ;
        RECT 4.895 1.920 5.185 2.150 ;
        RECT 4.925 0.440 5.155 2.150 ;
        RECT 5.375 0.810 5.665 1.040 ;
        RECT 5.375 1.180 5.665 1.410 ;
        RECT 5.375 1.550 5.665 1.780 ;
        RECT 5.405 0.810 5.635 1.780 ;
  END
END ob_dlxtn_1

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
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.155 -0.165 0.325 0.165 ;
        RECT 0.155 3.165 0.325 3.495 ;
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
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
END ob_fill_1

END LIBRARY
