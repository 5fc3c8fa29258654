VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zarth_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN zarth_fill_1 0 0 ;
  SIZE 0.48 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 0.48 6.52 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END zarth_fill_1

MACRO zarth_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zarth_inv_1 0 0 ;
  SIZE 1.44 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.625 0.865 2.835 ;
        RECT 0.575 2.625 0.865 2.835 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.465 1.345 3.675 ;
        RECT 1.095 0.59 1.305 1.19 ;
        RECT 1.095 0.945 1.305 4.935 ;
        RECT 1.095 4.79 1.305 5.73 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 1.44 6.52 ;
        RECT 0.135 4.79 0.345 5.73 ;
        RECT 0.135 5.565 0.345 6.195 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.135 0.105 0.345 0.735 ;
        RECT 0.135 0.59 0.345 1.19 ;
    END
  END VSS
END zarth_inv_1

MACRO zarth_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN zarth_tap 0 0 ;
  SIZE 1.44 BY 6.3 ;
  SYMMETRY X Y ;
  SITE zarth_core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 1.44 6.52 ;
        RECT 0.615 5.83 0.825 6.3 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.615 0 0.825 0.47 ;
    END
  END VSS
END zarth_tap

END LIBRARY
