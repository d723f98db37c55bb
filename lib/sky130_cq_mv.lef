VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cq_mv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END cq_mv_site

MACRO sky130_cq_mv__buf_2
  CLASS CORE ;
  FOREIGN sky130_cq_mv__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.075000 ;
    PORT
      LAYER li1 ;
        RECT 0.785 0.950 0.955 1.530 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.666500 ;
    PORT
      LAYER li1 ;
        RECT 2.000 0.255 2.170 3.815 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.190 0.085 1.360 0.985 ;
        RECT 2.810 0.085 2.980 0.985 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 3.360 4.155 ;
        RECT 1.190 2.425 1.360 3.985 ;
        RECT 2.810 2.425 2.980 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 3.360 4.400 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.380 1.870 0.550 3.815 ;
        RECT 0.380 1.700 1.830 1.870 ;
        RECT 0.380 0.255 0.550 1.700 ;
  END
END sky130_cq_mv__buf_2

MACRO sky130_cq_mv__fill_1
  CLASS CORE SPACER ;
  FOREIGN sky130_cq_mv__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 0.480 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 0.480 4.400 ;
    END
  END VPB
END sky130_cq_mv__fill_1

MACRO sky130_cq_mv__fill_4
  CLASS CORE SPACER ;
  FOREIGN sky130_cq_mv__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.920 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 1.920 4.400 ;
    END
  END VPB
END sky130_cq_mv__fill_4

MACRO sky130_cq_mv__inv_1
  CLASS CORE ;
  FOREIGN sky130_cq_mv__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.075000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.440 0.805 1.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.666500 ;
    PORT
      LAYER li1 ;
        RECT 1.040 0.255 1.210 3.815 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.230 0.085 0.400 0.985 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.230 2.425 0.400 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 1.440 4.400 ;
    END
  END VPB
END sky130_cq_mv__inv_1

MACRO sky130_cq_mv__inv_4
  CLASS CORE ;
  FOREIGN sky130_cq_mv__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.300000 ;
    PORT
      LAYER li1 ;
        RECT 0.620 1.200 0.790 2.100 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.333000 ;
    PORT
      LAYER li1 ;
        RECT 1.025 2.170 1.195 3.815 ;
        RECT 2.645 2.170 2.815 3.815 ;
        RECT 1.025 2.000 2.815 2.170 ;
        RECT 1.025 0.255 1.195 2.000 ;
        RECT 2.645 0.255 2.815 2.000 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.215 0.085 0.385 0.985 ;
        RECT 1.835 0.085 2.005 0.985 ;
        RECT 3.455 0.085 3.625 0.985 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 3.840 4.155 ;
        RECT 0.215 2.425 0.385 3.985 ;
        RECT 1.835 2.425 2.005 3.985 ;
        RECT 3.455 2.425 3.625 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 3.840 4.400 ;
    END
  END VPB
END sky130_cq_mv__inv_4

MACRO sky130_cq_mv__tap
  CLASS CORE WELLTAP ;
  FOREIGN sky130_cq_mv__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.900 ;
      LAYER li1 ;
        RECT 0.635 0.085 0.805 1.665 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 1.440 4.400 ;
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.635 3.195 0.805 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
END sky130_cq_mv__tap

MACRO sky130_cq_mv__tiehi
  CLASS CORE TIEHIGH ;
  FOREIGN sky130_cq_mv__tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.375000 ;
    ANTENNADIFFAREA 0.434000 ;
    PORT
      LAYER li1 ;
        RECT 1.040 2.165 1.210 3.815 ;
        RECT 0.230 1.995 1.210 2.165 ;
        RECT 0.230 1.345 0.400 1.995 ;
        RECT 0.230 1.175 0.800 1.345 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.230 0.085 0.400 0.985 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.230 2.425 0.400 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 1.440 4.400 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.640 1.655 1.210 1.825 ;
        RECT 1.040 0.255 1.210 1.655 ;
  END
END sky130_cq_mv__tiehi

MACRO sky130_cq_mv__tielo
  CLASS CORE TIELOW ;
  FOREIGN sky130_cq_mv__tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE cq_mv_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.700000 ;
    ANTENNADIFFAREA 0.232500 ;
    PORT
      LAYER li1 ;
        RECT 0.640 1.655 1.210 1.825 ;
        RECT 1.040 0.255 1.210 1.655 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.230 0.085 0.400 0.985 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.985 1.440 4.155 ;
        RECT 0.230 2.425 0.400 3.985 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.900 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.900 1.440 4.400 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 1.040 2.165 1.210 3.815 ;
        RECT 0.230 1.995 1.210 2.165 ;
        RECT 0.230 1.345 0.400 1.995 ;
        RECT 0.230 1.175 0.800 1.345 ;
  END
END sky130_cq_mv__tielo

END LIBRARY
