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
COMPONENTS 51 ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 5520 5440 ) N ;
    - a_q\[0\]$_DFF_P_ sky130_fd_sc_hd__dfxtp_1 ;
    - slice0_invert efslice__inv_4 + FIXED ( 13340 10880 ) N ;
    - slice0_nand efslice__nand3_2 + FIXED ( 15640 10880 ) N ;
    - slice0_select efslice__a22oi_2 + FIXED ( 6440 10880 ) N ;
    - slice0_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 10880 ) N ;
    - slice0_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 13600 ) FS ;
    - slice0_xnor efslice__o21ai_2 + FIXED ( 19320 10880 ) N ;
    - slice1_invert efslice__inv_4 + FIXED ( 13340 16320 ) N ;
    - slice1_nand efslice__nand3_2 + FIXED ( 15640 16320 ) N ;
    - slice1_select efslice__a22oi_2 + FIXED ( 6440 16320 ) N ;
    - slice1_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 16320 ) N ;
    - slice1_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 19040 ) FS ;
    - slice1_xnor efslice__o21ai_2 + FIXED ( 19320 16320 ) N ;
    - slice2_invert efslice__inv_4 + FIXED ( 13340 21760 ) N ;
    - slice2_nand efslice__nand3_2 + FIXED ( 15640 21760 ) N ;
    - slice2_select efslice__a22oi_2 + FIXED ( 6440 21760 ) N ;
    - slice2_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 21760 ) N ;
    - slice2_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 24480 ) FS ;
    - slice2_xnor efslice__o21ai_2 + FIXED ( 19320 21760 ) N ;
    - slice3_invert efslice__inv_4 + FIXED ( 13340 27200 ) N ;
    - slice3_nand efslice__nand3_2 + FIXED ( 15640 27200 ] N ;
    - slice3_select efslice__a22oi_2 + FIXED ( 6440 27200 ) N ;
    - slice3_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 27200 ) N ;
    - slice3_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 29920 ) FS ;
    - slice3_xnor efslice__o21ai_2 + FIXED ( 19320 27200 ) N ;
    - slice4_invert efslice__inv_4 + FIXED ( 13340 32640 ) N ;
    - slice4_nand efslice__nand3_2 + FIXED ( 15640 32640 ) N ;
    - slice4_select efslice__a22oi_2 + FIXED ( 6440 32640 ) N ;
    - slice4_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 32640 ) N ;
    - slice4_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 35360 ) FS ;
    - slice4_xnor efslice__o21ai_2 + FIXED ( 19320 32640 ) N ;
    - slice5_invert efslice__inv_4 + FIXED ( 13340 38080 ) N ;
    - slice5_nand efslice__nand3_2 + FIXED ( 15640 38080 ) N ;
    - slice5_select efslice__a22oi_2 + FIXED ( 6440 38080 ) N ;
    - slice5_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 38080 ) N ;
    - slice5_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 40800 ) FS ;
    - slice5_xnor efslice__o21ai_2 + FIXED ( 19320 38080 ) N ;
    - slice6_invert efslice__inv_4 + FIXED ( 13340 43520 ) N ;
    - slice6_nand efslice__nand3_2 + FIXED ( 15640 43520 ) N ;
    - slice6_select efslice__a22oi_2 + FIXED ( 6440 43520 ) N ;
    - slice6_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 43520 ) N ;
    - slice6_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 46240 ) FS ;
    - slice6_xnor efslice__o21ai_2 + FIXED ( 19320 43520 ) N ;
    - slice7_invert efslice__inv_4 + FIXED ( 13340 48960 ) N ;
    - slice7_nand efslice__nand3_2 + FIXED ( 15640 48960 ) N ;
    - slice7_select efslice__a22oi_2 + FIXED ( 6440 48960 ) N ;
    - slice7_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 48960 ) N ;
    - slice7_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 12880 51680 ) FS ;
    - slice7_xnor efslice__o21ai_2 + FIXED ( 19320 48960 ) N ;
    - tie_cell sky130_fd_sc_hd__conb_1 ;
END COMPONENTS
END DESIGN
