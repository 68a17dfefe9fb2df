# both macros of the inverter and tie pairs, SIZE lines only
VERSION 5.7 ;
MACRO zr_inv_4
  CLASS CORE ;
  SIZE 2.300 BY 5.440 ;
END zr_inv_4
MACRO sky130_fd_sc_hd__inv_4
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END sky130_fd_sc_hd__inv_4
MACRO zr_tiehilo_1
  CLASS CORE ;
  SIZE 1.380 BY 5.440 ;
END zr_tiehilo_1
MACRO sky130_fd_sc_hd__conb_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__conb_1
END LIBRARY
