VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dp8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38640 65280 ) ;
ROW ROW_0 efslice_dh 5520 5440 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_1 efslice_dh 5520 10880 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_2 efslice_dh 5520 16320 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_3 efslice_dh 5520 21760 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_4 efslice_dh 5520 27200 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_5 efslice_dh 5520 32640 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_6 efslice_dh 5520 38080 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_7 efslice_dh 5520 43520 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_8 efslice_dh 5520 48960 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_9 efslice_dh 5520 54400 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_10 unithd 5520 5440 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_11 unithd 5520 8160 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_12 unithd 5520 10880 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_13 unithd 5520 13600 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_14 unithd 5520 16320 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_15 unithd 5520 19040 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_16 unithd 5520 21760 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_17 unithd 5520 24480 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_18 unithd 5520 27200 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_19 unithd 5520 29920 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_20 unithd 5520 32640 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_21 unithd 5520 35360 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_22 unithd 5520 38080 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_23 unithd 5520 40800 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_24 unithd 5520 43520 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_25 unithd 5520 46240 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_26 unithd 5520 48960 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_27 unithd 5520 51680 FS DO 60 BY 1 STEP 460 0 ;
ROW ROW_28 unithd 5520 54400 N DO 60 BY 1 STEP 460 0 ;
ROW ROW_29 unithd 5520 57120 FS DO 60 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 5520 5440 ) N ;
    - a_q\[0\]$_DFF_P_ sky130_fd_sc_hd__dfxtp_1 ;
    - tie_cell sky130_fd_sc_hd__conb_1 ;
END COMPONENTS
END DESIGN
