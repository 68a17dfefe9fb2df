# zq_buf_1, a test repeater for tests/block.test and not a library cell
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zq_buf_1
  CLASS CORE ;
  FOREIGN zq_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 5.440 ;
  SYMMETRY X Y ;
  SITE zr_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.845 0.775 1.535 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.480 9.660 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.960 9.660 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.710 1.695 4.755 ;
    END
  END X
END zq_buf_1
END LIBRARY
