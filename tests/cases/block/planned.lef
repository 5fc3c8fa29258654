# abstracts of planned cells, with the port list of the plan and no layout behind them
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zarth_isolo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 2.625 0.530 2.835 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 2.625 1.490 2.835 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.160 2.625 2.450 2.835 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 2.88 6.52 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
END zarth_isolo_1

MACRO zarth_isohi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 2.625 0.530 2.835 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 2.625 1.490 2.835 ;
    END
  END ISO
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.160 2.625 2.450 2.835 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 2.88 6.52 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
END zarth_isohi_1

MACRO zarth_rlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 24.0 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 2.625 0.530 2.835 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 2.625 1.490 2.835 ;
    END
  END G
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.160 2.625 2.450 2.835 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.120 2.625 3.410 2.835 ;
    END
  END RESTORE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 2.625 4.370 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 24.0 6.52 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.0 0.22 ;
    END
  END VSS
  PIN TVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 1.10 0.11 1.30 6.19 ;
    END
  END TVDD
  PIN TVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 0.11 3.22 6.19 ;
    END
  END TVSS
END zarth_rlat_1

MACRO zarth_rdff_tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 28.8 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 2.625 0.530 2.835 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 2.625 1.490 2.835 ;
    END
  END CLK
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.160 2.625 2.450 2.835 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.120 2.625 3.410 2.835 ;
    END
  END RESTORE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 2.625 4.370 2.835 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 28.8 6.52 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.8 0.22 ;
    END
  END VSS
  PIN TVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 1.10 0.11 1.30 6.19 ;
    END
  END TVDD
  PIN TVSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 3.02 0.11 3.22 6.19 ;
    END
  END TVSS
END zarth_rdff_tg_1

END LIBRARY
