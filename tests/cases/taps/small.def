VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 78200 21760 ) ;
ROW ROW_0 efslice_dh 4600 5440 N DO 150 BY 1 STEP 460 0 ;
ROW ROW_1 efslice_dh 4600 10880 FS DO 150 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 4600 5440 N DO 150 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 4600 8160 FS DO 150 BY 1 STEP 460 0 ;
ROW ROW_4 unithd 4600 10880 N DO 150 BY 1 STEP 460 0 ;
ROW ROW_5 unithd 4600 13600 FS DO 150 BY 1 STEP 460 0 ;
COMPONENTS 10 ;
    - tap_0_a sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 9200 5440 ) N ;
    - tap_0_b sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 36800 5440 ) N ;
    - tap_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 23000 8160 ) FS ;
    - tap_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 4600 10880 ) N ;
    - tap_3 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 4600 13600 ) FS ;
    - reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 19780 5440 ) N ;
    - near_buf sky130_fd_sc_hd__buf_1 + PLACED ( 9460 8160 ) FS ;
    - far_inv sky130_fd_sc_hd__inv_1 + PLACED ( 36080 8160 ) FS ;
    - slice_nand efslice__nand3_2 + FIRM ( 6440 10880 ) N ;
    - slice_inv efslice__inv_4 + FIRM ( 16560 10880 ) N ;
END COMPONENTS
END DESIGN
