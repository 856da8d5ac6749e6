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
        RECT 0.635 1.580 1.125 1.750 ;
    END
  END D
  PIN GATE
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.210 4.485 1.380 ;
    END
  END GATE
  PIN Q
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.890 1.895 6.085 2.905 ;
        RECT 5.915 1.580 6.085 2.120 ;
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
        RECT 0.155 1.580 0.325 2.120 ;
        RECT 0.155 1.950 0.350 2.975 ;
        RECT 0.155 1.950 1.525 2.120 ;
        RECT 0.315 1.210 0.645 1.380 ;
        RECT 0.395 0.840 0.565 1.380 ;
        RECT 0.395 0.840 2.485 1.010 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.545 0.805 3.330 ;
        RECT 1.115 0.320 1.285 0.650 ;
        RECT 1.115 0.470 1.765 0.640 ;
        RECT 1.115 2.320 1.285 2.875 ;
        RECT 1.115 2.690 1.765 2.860 ;
        RECT 1.355 1.580 1.525 2.120 ;
        RECT 1.355 1.580 3.045 1.750 ;
        RECT 1.595 0.320 1.765 0.650 ;
        RECT 1.595 1.210 2.005 1.750 ;
        RECT 1.595 1.210 2.085 1.380 ;
        RECT 1.595 2.545 1.765 2.875 ;
        RECT 1.755 1.950 2.085 2.120 ;
        RECT 2.075 0.320 2.245 0.650 ;
        RECT 2.075 0.470 2.725 0.640 ;
        RECT 2.075 2.545 2.245 2.875 ;
        RECT 2.075 2.690 2.725 2.860 ;
        RECT 2.315 0.840 2.485 1.380 ;
        RECT 2.315 1.210 2.965 1.380 ;
        RECT 2.555 0.290 2.725 0.640 ;
        RECT 2.555 1.950 2.725 2.915 ;
        RECT 2.715 0.840 4.645 1.010 ;
        RECT 2.795 0.840 2.965 1.380 ;
        RECT 3.035 0.290 3.205 0.640 ;
        RECT 3.035 1.950 3.205 2.915 ;
        RECT 3.195 1.210 3.685 1.380 ;
        RECT 3.515 0.000 3.685 0.620 ;
        RECT 3.515 1.210 3.685 1.750 ;
        RECT 3.515 1.580 4.885 1.750 ;
        RECT 3.515 1.950 4.645 2.120 ;
        RECT 3.515 2.585 3.685 3.330 ;
        RECT 3.995 0.000 4.165 0.650 ;
        RECT 3.995 2.305 4.165 3.330 ;
        RECT 4.450 0.320 4.645 0.650 ;
        RECT 4.450 2.305 4.645 2.975 ;
        RECT 4.475 0.470 4.645 1.010 ;
        RECT 4.475 1.950 4.645 2.490 ;
        RECT 4.955 0.320 5.150 0.650 ;
        RECT 4.955 1.950 5.125 2.490 ;
        RECT 4.955 2.320 5.150 2.875 ;
        RECT 5.195 1.130 5.365 1.750 ;
        RECT 5.195 1.580 5.605 1.750 ;
        RECT 5.365 1.210 5.435 1.750 ;
        RECT 5.435 0.000 5.605 0.650 ;
        RECT 5.435 1.210 5.605 2.120 ;
        RECT 5.435 1.210 5.925 1.380 ;
        RECT 5.435 2.545 5.605 3.330 ;
        RECT 5.890 0.380 6.085 0.710 ;
        RECT 5.915 0.470 6.085 1.010 ;
      LAYER met1 ;
        RECT 0.095 0.440 0.385 0.670 ;
        RECT 0.095 0.810 0.385 1.040 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 0.385 1.780 ;
        RECT 0.125 0.440 0.355 1.780 ;
        RECT 1.055 0.440 1.345 0.670 ;
        RECT 1.055 0.810 1.345 1.040 ;
        RECT 1.055 1.180 1.345 1.410 ;
        RECT 1.055 1.550 1.345 1.780 ;
        RECT 1.055 1.920 1.345 2.150 ;
        RECT 1.055 2.290 1.345 2.520 ;
        RECT 1.085 0.440 1.315 2.520 ;
        RECT 1.775 0.810 2.065 1.040 ;
        RECT 1.775 1.180 2.065 1.410 ;
        RECT 1.775 1.550 2.065 1.780 ;
        RECT 1.775 1.920 2.065 2.150 ;
        RECT 1.805 0.810 2.035 2.150 ;
        RECT 2.495 0.440 2.785 0.670 ;
        RECT 2.495 0.810 2.785 1.040 ;
        RECT 2.495 1.180 2.785 1.410 ;
        RECT 2.495 1.550 2.785 1.780 ;
        RECT 2.495 1.920 2.785 2.150 ;
        RECT 2.495 2.290 5.665 2.520 ;
        RECT 2.525 0.440 2.755 2.520 ;
        RECT 2.975 0.440 3.265 0.670 ;
        RECT 2.975 0.810 3.265 1.040 ;
        RECT 2.975 1.180 3.265 1.410 ;
        RECT 2.975 1.550 3.265 1.780 ;
        RECT 2.975 1.920 3.265 2.150 ;
        RECT 3.005 0.440 3.235 2.150 ;
        RECT 3.455 0.810 3.745 1.040 ;
        RECT 3.455 1.180 3.745 1.410 ;
        RECT 3.455 1.550 3.745 1.780 ;
        RECT 3.455 1.920 3.745 2.150 ;
        RECT 3.485 0.810 3.715 2.150 ;
        RECT 4.655 1.550 5.185 1.780 ;
        RECT 4.895 0.440 5.185 0.670 ;
        RECT 4.895 0.810 5.185 1.040 ;
        RECT 4.895 1.180 5.185 1.410 ;
        RECT 4.895 1.920 5.185 2.150 ;
        RECT 4.925 0.440 5.155 2.150 ;
        RECT 5.375 1.920 5.665 2.150 ;
        RECT 5.405 1.920 5.635 2.520 ;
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
        RECT 0.635 1.580 1.125 1.750 ;
    END
  END D
  PIN GATE_N
    ANTENNAGATEAREA 0.1590 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.580 4.005 1.750 ;
    END
  END GATE_N
  PIN Q
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.410 1.895 5.605 2.905 ;
        RECT 5.435 1.580 5.605 2.120 ;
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
        RECT 0.155 1.580 0.325 2.120 ;
        RECT 0.155 1.950 0.350 2.975 ;
        RECT 0.155 1.950 1.765 2.120 ;
        RECT 0.315 1.210 0.645 1.380 ;
        RECT 0.395 0.840 0.565 1.380 ;
        RECT 0.395 0.840 1.765 1.010 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.545 0.805 3.330 ;
        RECT 1.115 0.320 1.285 0.650 ;
        RECT 1.115 0.470 1.765 0.640 ;
        RECT 1.115 2.320 1.285 2.875 ;
        RECT 1.115 2.690 1.765 2.860 ;
        RECT 1.595 0.320 1.765 0.650 ;
        RECT 1.595 0.840 1.765 1.380 ;
        RECT 1.595 1.210 2.245 1.380 ;
        RECT 1.595 1.580 1.765 2.200 ;
        RECT 1.595 1.580 2.725 1.750 ;
        RECT 1.595 2.545 1.765 2.875 ;
        RECT 2.075 0.320 2.245 0.650 ;
        RECT 2.075 0.470 2.725 0.640 ;
        RECT 2.075 1.950 4.165 2.120 ;
        RECT 2.075 2.545 2.245 2.875 ;
        RECT 2.075 2.690 2.725 2.860 ;
        RECT 2.555 0.290 2.725 0.640 ;
        RECT 2.555 1.130 2.725 1.750 ;
        RECT 2.555 2.320 2.725 2.915 ;
        RECT 3.035 0.290 3.205 1.010 ;
        RECT 3.035 2.320 3.205 2.915 ;
        RECT 3.195 1.210 4.405 1.380 ;
        RECT 3.515 0.000 3.685 0.620 ;
        RECT 3.515 2.585 3.685 3.330 ;
        RECT 3.970 0.320 4.165 0.650 ;
        RECT 3.970 2.305 4.165 2.975 ;
        RECT 3.995 1.950 4.165 2.490 ;
        RECT 4.235 0.840 4.405 1.750 ;
        RECT 4.235 0.840 4.645 1.010 ;
        RECT 4.235 1.580 4.645 1.750 ;
        RECT 4.475 0.320 4.670 0.650 ;
        RECT 4.475 0.470 4.645 1.010 ;
        RECT 4.475 1.580 4.645 2.490 ;
        RECT 4.475 2.320 4.670 2.875 ;
        RECT 4.635 1.210 5.445 1.380 ;
        RECT 4.955 0.000 5.125 0.650 ;
        RECT 4.955 1.210 5.125 2.120 ;
        RECT 4.955 2.545 5.125 3.330 ;
        RECT 5.410 0.380 5.605 0.710 ;
        RECT 5.435 0.470 5.605 1.010 ;
      LAYER met1 ;
        RECT 0.095 0.440 0.385 0.670 ;
        RECT 0.095 0.810 0.385 1.040 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 0.385 1.780 ;
        RECT 0.125 0.440 0.355 1.780 ;
        RECT 1.055 0.440 1.345 0.670 ;
        RECT 1.055 0.810 1.345 1.040 ;
        RECT 1.055 1.180 1.345 1.410 ;
        RECT 1.055 1.550 1.345 1.780 ;
        RECT 1.055 1.920 1.345 2.150 ;
        RECT 1.055 2.290 1.345 2.520 ;
        RECT 1.085 0.440 1.315 2.520 ;
        RECT 2.015 1.180 2.305 1.410 ;
        RECT 2.015 1.550 2.305 1.780 ;
        RECT 2.015 1.920 2.305 2.150 ;
        RECT 2.045 1.180 2.275 2.150 ;
        RECT 2.495 0.440 2.785 0.670 ;
        RECT 2.495 0.810 2.785 1.040 ;
        RECT 2.495 1.180 2.785 1.410 ;
        RECT 2.495 1.550 2.785 1.780 ;
        RECT 2.495 1.920 2.785 2.150 ;
        RECT 2.495 2.290 2.785 2.520 ;
        RECT 2.495 2.660 5.185 2.890 ;
        RECT 2.525 0.440 2.755 2.890 ;
        RECT 2.975 0.810 3.265 1.040 ;
        RECT 2.975 1.180 3.265 1.410 ;
        RECT 2.975 1.550 3.265 1.780 ;
        RECT 2.975 1.920 3.265 2.150 ;
        RECT 2.975 2.290 3.265 2.520 ;
        RECT 3.005 0.810 3.235 2.520 ;
        RECT 3.935 0.440 4.465 0.670 ;
        RECT 3.935 2.290 4.465 2.520 ;
        RECT 4.175 0.810 4.465 1.040 ;
        RECT 4.175 1.180 4.465 1.410 ;
        RECT 4.175 1.550 4.465 1.780 ;
        RECT 4.175 1.920 4.465 2.150 ;
        RECT 4.205 0.440 4.435 2.520 ;
        RECT 4.895 1.920 5.185 2.150 ;
        RECT 4.895 2.290 5.185 2.520 ;
        RECT 4.925 1.920 5.155 2.890 ;
        RECT 5.375 0.810 5.665 1.040 ;
        RECT 5.375 1.180 5.665 1.410 ;
        RECT 5.375 1.550 5.665 1.780 ;
        RECT 5.405 0.810 5.635 1.780 ;
  END
END ob_dlxtn_1

MACRO ob_dlclkp_1
  CLASS CORE ;
  FOREIGN ob_dlclkp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE obcore ;
  PIN CLK
    ANTENNAGATEAREA 0.4470 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.950 5.365 2.120 ;
        RECT 5.115 1.580 5.445 1.750 ;
        RECT 5.195 1.580 5.365 2.120 ;
    END
  END CLK
  PIN GATE
    ANTENNAGATEAREA 0.1380 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.635 1.210 5.125 1.380 ;
    END
  END GATE
  PIN GCLK
    ANTENNADIFFAREA 0.4399 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.895 0.350 2.905 ;
        RECT 0.155 1.950 0.805 2.120 ;
        RECT 0.635 1.580 0.805 2.120 ;
    END
  END GCLK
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
        RECT 0.155 0.380 0.350 0.710 ;
        RECT 0.155 1.130 0.325 1.460 ;
        RECT 0.635 0.000 0.805 0.650 ;
        RECT 0.635 2.305 0.805 3.330 ;
        RECT 0.795 1.210 1.125 1.380 ;
        RECT 0.875 0.840 1.045 1.380 ;
        RECT 0.875 0.840 2.965 1.010 ;
        RECT 1.115 0.470 1.765 0.640 ;
        RECT 1.115 1.950 1.285 2.975 ;
        RECT 1.275 1.580 1.605 1.750 ;
        RECT 1.355 1.210 1.525 1.750 ;
        RECT 1.355 1.210 2.485 1.380 ;
        RECT 1.570 0.320 1.765 0.650 ;
        RECT 1.570 2.305 1.740 3.330 ;
        RECT 2.075 0.320 2.270 0.650 ;
        RECT 2.075 0.470 2.245 1.010 ;
        RECT 2.075 2.320 2.270 2.875 ;
        RECT 2.235 1.950 2.965 2.120 ;
        RECT 2.315 1.210 2.485 1.750 ;
        RECT 2.315 1.580 2.725 1.750 ;
        RECT 2.555 0.000 2.725 0.620 ;
        RECT 2.555 2.585 2.725 3.330 ;
        RECT 2.715 1.210 3.045 1.380 ;
        RECT 2.795 0.840 2.965 1.380 ;
        RECT 3.035 0.290 3.205 0.640 ;
        RECT 3.035 2.585 3.205 2.915 ;
        RECT 3.195 0.840 3.525 1.010 ;
        RECT 3.195 1.580 4.405 1.750 ;
        RECT 3.515 0.290 3.685 0.640 ;
        RECT 3.515 0.470 4.165 0.640 ;
        RECT 3.515 1.210 3.925 1.380 ;
        RECT 3.515 2.320 3.685 2.915 ;
        RECT 3.515 2.690 4.165 2.860 ;
        RECT 3.755 0.470 3.925 1.380 ;
        RECT 3.925 0.470 3.995 0.650 ;
        RECT 3.995 0.320 4.165 0.650 ;
        RECT 3.995 2.545 4.165 2.875 ;
        RECT 4.235 0.840 4.405 1.750 ;
        RECT 4.235 0.840 5.605 1.010 ;
        RECT 4.475 0.320 4.645 0.650 ;
        RECT 4.475 2.320 4.645 2.875 ;
        RECT 4.955 0.000 5.125 0.650 ;
        RECT 4.955 2.545 5.125 3.330 ;
        RECT 5.410 0.320 5.605 1.010 ;
        RECT 5.410 2.305 5.605 2.975 ;
        RECT 5.435 0.840 5.605 1.380 ;
      LAYER met1 ;
        RECT 0.095 0.440 0.865 0.670 ;
        RECT 0.095 1.180 0.385 1.410 ;
        RECT 0.095 1.550 0.385 1.780 ;
        RECT 0.095 1.920 1.345 2.150 ;
        RECT 0.125 1.180 0.355 2.150 ;
        RECT 0.575 0.810 0.865 1.040 ;
        RECT 0.575 1.180 0.865 1.410 ;
        RECT 0.575 1.550 0.865 1.780 ;
        RECT 0.605 0.440 0.835 1.780 ;
        RECT 1.055 0.440 1.345 0.670 ;
        RECT 1.055 0.810 1.345 1.040 ;
        RECT 1.055 1.180 1.345 1.410 ;
        RECT 1.055 1.550 1.345 1.780 ;
        RECT 1.085 0.440 1.315 2.150 ;
        RECT 1.535 0.440 3.265 0.670 ;
        RECT 1.535 0.810 1.825 1.040 ;
        RECT 1.535 1.180 1.825 1.410 ;
        RECT 1.535 1.550 1.825 1.780 ;
        RECT 1.535 1.920 1.825 2.150 ;
        RECT 1.535 2.290 1.825 2.520 ;
        RECT 1.535 2.660 3.265 2.890 ;
        RECT 1.565 0.440 1.795 2.890 ;
        RECT 2.015 0.810 2.305 1.040 ;
        RECT 2.015 1.180 2.305 1.410 ;
        RECT 2.015 1.550 2.305 1.780 ;
        RECT 2.015 1.920 2.305 2.150 ;
        RECT 2.015 2.290 2.305 2.520 ;
        RECT 2.045 0.810 2.275 2.520 ;
        RECT 2.495 1.180 3.265 1.410 ;
        RECT 2.495 1.550 2.785 1.780 ;
        RECT 2.525 1.180 2.755 1.780 ;
        RECT 2.735 1.920 3.745 2.150 ;
        RECT 2.975 0.810 4.225 1.040 ;
        RECT 3.005 0.810 3.235 1.410 ;
        RECT 3.455 1.180 3.745 1.410 ;
        RECT 3.455 1.550 3.745 1.780 ;
        RECT 3.455 2.290 3.745 2.520 ;
        RECT 3.485 1.180 3.715 2.520 ;
        RECT 3.935 1.180 4.225 1.410 ;
        RECT 3.935 1.550 4.225 1.780 ;
        RECT 3.935 1.920 4.225 2.150 ;
        RECT 3.965 0.810 4.195 2.150 ;
        RECT 4.415 0.440 4.705 0.670 ;
        RECT 4.415 0.810 4.705 1.040 ;
        RECT 4.415 1.180 4.705 1.410 ;
        RECT 4.415 1.550 4.705 1.780 ;
        RECT 4.415 1.920 4.705 2.150 ;
        RECT 4.415 2.290 4.705 2.520 ;
        RECT 4.445 0.440 4.675 2.520 ;
        RECT 5.375 1.180 5.665 1.410 ;
        RECT 5.375 1.550 5.665 1.780 ;
        RECT 5.375 1.920 5.665 2.150 ;
        RECT 5.375 2.290 5.665 2.520 ;
        RECT 5.405 1.180 5.635 2.520 ;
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
