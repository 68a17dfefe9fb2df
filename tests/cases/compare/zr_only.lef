# the zr inverter alone, so the kit macro is missing
VERSION 5.7 ;
MACRO zr_inv_4
  CLASS CORE ;
  SIZE 2.300 BY 5.440 ;
END zr_inv_4
END LIBRARY
