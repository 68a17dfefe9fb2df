VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE zq_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.500 BY 2.000 ;
END zq_site

MACRO zq_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.500 BY 2.000 ;
  SYMMETRY X Y ;
  SITE zq_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.600 0.400 1.400 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.000 0.600 1.300 1.400 ;
    END
  END Y
END zq_inv_1

MACRO zq_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.500 BY 2.000 ;
  SYMMETRY X Y ;
  SITE zq_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.600 0.400 1.400 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 0.600 2.300 1.400 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.800 0.300 1.600 1.700 ;
  END
END zq_buf_2

MACRO zq_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.500 BY 2.000 ;
  SYMMETRY X Y ;
  SITE zq_site ;
END zq_tap_1

MACRO zq_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.500 BY 2.000 ;
  SYMMETRY X Y ;
  SITE zq_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      CLASS CORE ;
      LAYER met1 ;
        RECT 0.000 1.760 0.500 2.240 ;
    END
  END VPWR
END zq_fill_1

END LIBRARY
