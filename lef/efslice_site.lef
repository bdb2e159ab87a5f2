# efslice double-row site: two sky130_fd_sc_hd rows, VGND on both outer edges
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE efslice_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END efslice_dh

END LIBRARY
