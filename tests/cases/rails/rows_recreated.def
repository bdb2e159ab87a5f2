# written by tests/cases/rails/grid.tcl (openroad -exit -no_init tests/cases/rails/grid.tcl)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dp8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 74520 76160 ) ;
ROW ROW_11 efslice_dh 4600 65280 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_10 efslice_dh 4600 59840 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_9 efslice_dh 4600 54400 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_8 efslice_dh 4600 48960 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_7 efslice_dh 4600 43520 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_6 efslice_dh 4600 38080 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_5 efslice_dh 4600 32640 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_4 efslice_dh 4600 27200 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_3 efslice_dh 4600 21760 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_2 efslice_dh 4600 16320 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_1 efslice_dh 4600 10880 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_0 efslice_dh 4600 5440 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_12 unithd 4600 5440 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_13 unithd 4600 8160 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_14 unithd 4600 10880 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_15 unithd 4600 13600 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_16 unithd 4600 16320 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_17 unithd 4600 19040 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_18 unithd 4600 21760 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_19 unithd 4600 24480 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_20 unithd 4600 27200 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_21 unithd 4600 29920 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_22 unithd 4600 32640 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_23 unithd 4600 35360 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_24 unithd 4600 38080 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_25 unithd 4600 40800 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_26 unithd 4600 43520 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_27 unithd 4600 46240 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_28 unithd 4600 48960 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_29 unithd 4600 51680 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_30 unithd 4600 54400 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_31 unithd 4600 57120 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_32 unithd 4600 59840 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_33 unithd 4600 62560 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_34 unithd 4600 65280 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_35 unithd 4600 68000 FS DO 142 BY 1 STEP 460 0 ;
TRACKS X 230 DO 162 STEP 460 LAYER li1 ;
TRACKS Y 170 DO 224 STEP 340 LAYER li1 ;
TRACKS X 170 DO 219 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 224 STEP 340 LAYER met1 ;
TRACKS X 230 DO 162 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 165 STEP 460 LAYER met2 ;
TRACKS X 340 DO 109 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 112 STEP 680 LAYER met3 ;
TRACKS X 460 DO 81 STEP 920 LAYER met4 ;
TRACKS Y 460 DO 83 STEP 920 LAYER met4 ;
TRACKS X 1700 DO 22 STEP 3400 LAYER met5 ;
TRACKS Y 1700 DO 22 STEP 3400 LAYER met5 ;
VIAS 4 ;
    - via2_3_1600_480_1_5_320_320 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 85 165 55 85  + ROWCOL 1 5  ;
    - via3_4_1600_480_1_4_400_400 + VIARULE M2M3_PR + CUTSIZE 200 200  + LAYERS met2 via2 met3  + CUTSPACING 200 200  + ENCLOSURE 40 85 65 65  + ROWCOL 1 4  ;
    - via4_5_1600_480_1_4_400_400 + VIARULE M3M4_PR + CUTSIZE 200 200  + LAYERS met3 via3 met4  + CUTSPACING 200 200  + ENCLOSURE 90 60 100 65  + ROWCOL 1 4  ;
    - via5_6_1600_1600_1_1_1600_1600 + VIARULE M4M5_PR + CUTSIZE 800 800  + LAYERS met4 via4 met5  + CUTSPACING 800 800  + ENCLOSURE 400 190 310 400  ;
END VIAS
COMPONENTS 71 ;
    - a_reg_0 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_1 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_2 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_3 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_4 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_5 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_6 sky130_fd_sc_hd__dfxtp_1 ;
    - a_reg_7 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_0 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_1 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_2 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_3 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_4 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_5 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_6 sky130_fd_sc_hd__dfxtp_1 ;
    - b_reg_7 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_0 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_1 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_2 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_3 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_4 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_5 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_6 sky130_fd_sc_hd__dfxtp_1 ;
    - c_reg_7 sky130_fd_sc_hd__dfxtp_1 ;
    - eq_invert efslice__inv_4 ;
    - eq_nand_0 efslice__nand3_2 ;
    - eq_nand_1 efslice__nand3_2 ;
    - eq_nand_2 efslice__a21oai_2 ;
    - eq_nor efslice__nor2_2 ;
    - eq_reg sky130_fd_sc_hd__dfxtp_1 ;
    - sel_invert efslice__inv_4 ;
    - sel_reg sky130_fd_sc_hd__dfxtp_1 ;
    - slice0_invert efslice__inv_4 ;
    - slice0_nand efslice__nand3_2 ;
    - slice0_select efslice__a22oi_2 ;
    - slice0_xnor efslice__o21ai_2 ;
    - slice1_invert efslice__inv_4 ;
    - slice1_nand efslice__nand3_2 ;
    - slice1_select efslice__a22oi_2 ;
    - slice1_xnor efslice__o21ai_2 ;
    - slice2_invert efslice__inv_4 ;
    - slice2_nand efslice__nand3_2 ;
    - slice2_select efslice__a22oi_2 ;
    - slice2_xnor efslice__o21ai_2 ;
    - slice3_invert efslice__inv_4 ;
    - slice3_nand efslice__nand3_2 ;
    - slice3_select efslice__a22oi_2 ;
    - slice3_xnor efslice__o21ai_2 ;
    - slice4_invert efslice__inv_4 ;
    - slice4_nand efslice__nand3_2 ;
    - slice4_select efslice__a22oi_2 ;
    - slice4_xnor efslice__o21ai_2 ;
    - slice5_invert efslice__inv_4 ;
    - slice5_nand efslice__nand3_2 ;
    - slice5_select efslice__a22oi_2 ;
    - slice5_xnor efslice__o21ai_2 ;
    - slice6_invert efslice__inv_4 ;
    - slice6_nand efslice__nand3_2 ;
    - slice6_select efslice__a22oi_2 ;
    - slice6_xnor efslice__o21ai_2 ;
    - slice7_invert efslice__inv_4 ;
    - slice7_nand efslice__nand3_2 ;
    - slice7_select efslice__a22oi_2 ;
    - slice7_xnor efslice__o21ai_2 ;
    - tie sky130_fd_sc_hd__conb_1 ;
    - zero_invert efslice__inv_4 ;
    - zero_nand_0 efslice__nand3_2 ;
    - zero_nand_1 efslice__nand3_2 ;
    - zero_nand_2 efslice__nand3_2 ;
    - zero_nor efslice__nor2_2 ;
    - zero_reg sky130_fd_sc_hd__dfxtp_1 ;
END COMPONENTS
PINS 30 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -32660 -800 ) ( 32660 800 )
        + LAYER met5 ( -32660 -28000 ) ( 32660 -26400 )
        + FIXED ( 37260 59840 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -32660 -800 ) ( 32660 800 )
        + LAYER met5 ( -32660 -28000 ) ( 32660 -26400 )
        + FIXED ( 37260 46240 ) N ;
    - a[0] + NET a[0] + DIRECTION INPUT + USE SIGNAL ;
    - a[1] + NET a[1] + DIRECTION INPUT + USE SIGNAL ;
    - a[2] + NET a[2] + DIRECTION INPUT + USE SIGNAL ;
    - a[3] + NET a[3] + DIRECTION INPUT + USE SIGNAL ;
    - a[4] + NET a[4] + DIRECTION INPUT + USE SIGNAL ;
    - a[5] + NET a[5] + DIRECTION INPUT + USE SIGNAL ;
    - a[6] + NET a[6] + DIRECTION INPUT + USE SIGNAL ;
    - a[7] + NET a[7] + DIRECTION INPUT + USE SIGNAL ;
    - b[0] + NET b[0] + DIRECTION INPUT + USE SIGNAL ;
    - b[1] + NET b[1] + DIRECTION INPUT + USE SIGNAL ;
    - b[2] + NET b[2] + DIRECTION INPUT + USE SIGNAL ;
    - b[3] + NET b[3] + DIRECTION INPUT + USE SIGNAL ;
    - b[4] + NET b[4] + DIRECTION INPUT + USE SIGNAL ;
    - b[5] + NET b[5] + DIRECTION INPUT + USE SIGNAL ;
    - b[6] + NET b[6] + DIRECTION INPUT + USE SIGNAL ;
    - b[7] + NET b[7] + DIRECTION INPUT + USE SIGNAL ;
    - c[0] + NET c[0] + DIRECTION INPUT + USE SIGNAL ;
    - c[1] + NET c[1] + DIRECTION INPUT + USE SIGNAL ;
    - c[2] + NET c[2] + DIRECTION INPUT + USE SIGNAL ;
    - c[3] + NET c[3] + DIRECTION INPUT + USE SIGNAL ;
    - c[4] + NET c[4] + DIRECTION INPUT + USE SIGNAL ;
    - c[5] + NET c[5] + DIRECTION INPUT + USE SIGNAL ;
    - c[6] + NET c[6] + DIRECTION INPUT + USE SIGNAL ;
    - c[7] + NET c[7] + DIRECTION INPUT + USE SIGNAL ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
    - eq + NET eq + DIRECTION OUTPUT + USE SIGNAL ;
    - sel + NET sel + DIRECTION INPUT + USE SIGNAL ;
    - zero + NET zero + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met5 1600 + SHAPE STRIPE ( 4600 59840 ) ( 69920 59840 )
      NEW met5 1600 + SHAPE STRIPE ( 4600 32640 ) ( 69920 32640 )
      NEW met4 1600 + SHAPE STRIPE ( 58880 7920 ) ( 58880 68240 )
      NEW met4 1600 + SHAPE STRIPE ( 31740 7920 ) ( 31740 68240 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 68000 ) ( 69920 68000 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 62560 ) ( 69920 62560 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 57120 ) ( 69920 57120 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 51680 ) ( 69920 51680 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 46240 ) ( 69920 46240 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 40800 ) ( 69920 40800 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 35360 ) ( 69920 35360 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 29920 ) ( 69920 29920 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 24480 ) ( 69920 24480 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 19040 ) ( 69920 19040 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 13600 ) ( 69920 13600 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 8160 ) ( 69920 8160 )
      NEW met4 0 + SHAPE STRIPE ( 58880 59840 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 + SHAPE STRIPE ( 58880 32640 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 + SHAPE STRIPE ( 31740 59840 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 + SHAPE STRIPE ( 31740 32640 ) via5_6_1600_1600_1_1_1600_1600
      NEW met3 330 + SHAPE DRCFILL ( 58090 68000 ) ( 59670 68000 )
      NEW met3 0 + SHAPE STRIPE ( 58880 68000 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 68000 ) ( 59650 68000 )
      NEW met2 0 + SHAPE STRIPE ( 58880 68000 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 68000 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 62560 ) ( 59670 62560 )
      NEW met3 0 + SHAPE STRIPE ( 58880 62560 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 62560 ) ( 59650 62560 )
      NEW met2 0 + SHAPE STRIPE ( 58880 62560 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 62560 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 57120 ) ( 59670 57120 )
      NEW met3 0 + SHAPE STRIPE ( 58880 57120 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 57120 ) ( 59650 57120 )
      NEW met2 0 + SHAPE STRIPE ( 58880 57120 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 57120 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 51680 ) ( 59670 51680 )
      NEW met3 0 + SHAPE STRIPE ( 58880 51680 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 51680 ) ( 59650 51680 )
      NEW met2 0 + SHAPE STRIPE ( 58880 51680 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 51680 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 46240 ) ( 59670 46240 )
      NEW met3 0 + SHAPE STRIPE ( 58880 46240 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 46240 ) ( 59650 46240 )
      NEW met2 0 + SHAPE STRIPE ( 58880 46240 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 46240 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 40800 ) ( 59670 40800 )
      NEW met3 0 + SHAPE STRIPE ( 58880 40800 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 40800 ) ( 59650 40800 )
      NEW met2 0 + SHAPE STRIPE ( 58880 40800 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 40800 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 35360 ) ( 59670 35360 )
      NEW met3 0 + SHAPE STRIPE ( 58880 35360 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 35360 ) ( 59650 35360 )
      NEW met2 0 + SHAPE STRIPE ( 58880 35360 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 35360 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 29920 ) ( 59670 29920 )
      NEW met3 0 + SHAPE STRIPE ( 58880 29920 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 29920 ) ( 59650 29920 )
      NEW met2 0 + SHAPE STRIPE ( 58880 29920 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 29920 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 24480 ) ( 59670 24480 )
      NEW met3 0 + SHAPE STRIPE ( 58880 24480 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 24480 ) ( 59650 24480 )
      NEW met2 0 + SHAPE STRIPE ( 58880 24480 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 24480 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 19040 ) ( 59670 19040 )
      NEW met3 0 + SHAPE STRIPE ( 58880 19040 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 19040 ) ( 59650 19040 )
      NEW met2 0 + SHAPE STRIPE ( 58880 19040 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 19040 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 13600 ) ( 59670 13600 )
      NEW met3 0 + SHAPE STRIPE ( 58880 13600 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 13600 ) ( 59650 13600 )
      NEW met2 0 + SHAPE STRIPE ( 58880 13600 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 13600 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 58090 8160 ) ( 59670 8160 )
      NEW met3 0 + SHAPE STRIPE ( 58880 8160 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 58110 8160 ) ( 59650 8160 )
      NEW met2 0 + SHAPE STRIPE ( 58880 8160 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 58880 8160 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 68000 ) ( 32530 68000 )
      NEW met3 0 + SHAPE STRIPE ( 31740 68000 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 68000 ) ( 32510 68000 )
      NEW met2 0 + SHAPE STRIPE ( 31740 68000 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 68000 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 62560 ) ( 32530 62560 )
      NEW met3 0 + SHAPE STRIPE ( 31740 62560 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 62560 ) ( 32510 62560 )
      NEW met2 0 + SHAPE STRIPE ( 31740 62560 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 62560 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 57120 ) ( 32530 57120 )
      NEW met3 0 + SHAPE STRIPE ( 31740 57120 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 57120 ) ( 32510 57120 )
      NEW met2 0 + SHAPE STRIPE ( 31740 57120 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 57120 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 51680 ) ( 32530 51680 )
      NEW met3 0 + SHAPE STRIPE ( 31740 51680 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 51680 ) ( 32510 51680 )
      NEW met2 0 + SHAPE STRIPE ( 31740 51680 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 51680 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 46240 ) ( 32530 46240 )
      NEW met3 0 + SHAPE STRIPE ( 31740 46240 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 46240 ) ( 32510 46240 )
      NEW met2 0 + SHAPE STRIPE ( 31740 46240 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 46240 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 40800 ) ( 32530 40800 )
      NEW met3 0 + SHAPE STRIPE ( 31740 40800 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 40800 ) ( 32510 40800 )
      NEW met2 0 + SHAPE STRIPE ( 31740 40800 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 40800 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 35360 ) ( 32530 35360 )
      NEW met3 0 + SHAPE STRIPE ( 31740 35360 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 35360 ) ( 32510 35360 )
      NEW met2 0 + SHAPE STRIPE ( 31740 35360 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 35360 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 29920 ) ( 32530 29920 )
      NEW met3 0 + SHAPE STRIPE ( 31740 29920 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 29920 ) ( 32510 29920 )
      NEW met2 0 + SHAPE STRIPE ( 31740 29920 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 29920 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 24480 ) ( 32530 24480 )
      NEW met3 0 + SHAPE STRIPE ( 31740 24480 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 24480 ) ( 32510 24480 )
      NEW met2 0 + SHAPE STRIPE ( 31740 24480 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 24480 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 19040 ) ( 32530 19040 )
      NEW met3 0 + SHAPE STRIPE ( 31740 19040 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 19040 ) ( 32510 19040 )
      NEW met2 0 + SHAPE STRIPE ( 31740 19040 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 19040 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 13600 ) ( 32530 13600 )
      NEW met3 0 + SHAPE STRIPE ( 31740 13600 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 13600 ) ( 32510 13600 )
      NEW met2 0 + SHAPE STRIPE ( 31740 13600 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 13600 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 30950 8160 ) ( 32530 8160 )
      NEW met3 0 + SHAPE STRIPE ( 31740 8160 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 30970 8160 ) ( 32510 8160 )
      NEW met2 0 + SHAPE STRIPE ( 31740 8160 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 31740 8160 ) via2_3_1600_480_1_5_320_320 ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VGND ) + USE GROUND
      + ROUTED met5 1600 + SHAPE STRIPE ( 4600 46240 ) ( 69920 46240 )
      NEW met5 1600 + SHAPE STRIPE ( 4600 19040 ) ( 69920 19040 )
      NEW met4 1600 + SHAPE STRIPE ( 45310 5200 ) ( 45310 70960 )
      NEW met4 1600 + SHAPE STRIPE ( 18170 5200 ) ( 18170 70960 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 70720 ) ( 69920 70720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 65280 ) ( 69920 65280 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 59840 ) ( 69920 59840 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 54400 ) ( 69920 54400 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 48960 ) ( 69920 48960 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 43520 ) ( 69920 43520 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 38080 ) ( 69920 38080 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 32640 ) ( 69920 32640 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 27200 ) ( 69920 27200 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 21760 ) ( 69920 21760 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 16320 ) ( 69920 16320 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 10880 ) ( 69920 10880 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 4600 5440 ) ( 69920 5440 )
      NEW met4 0 + SHAPE STRIPE ( 45310 46240 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 + SHAPE STRIPE ( 45310 19040 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 + SHAPE STRIPE ( 18170 46240 ) via5_6_1600_1600_1_1_1600_1600
      NEW met4 0 + SHAPE STRIPE ( 18170 19040 ) via5_6_1600_1600_1_1_1600_1600
      NEW met3 330 + SHAPE DRCFILL ( 44520 70720 ) ( 46100 70720 )
      NEW met3 0 + SHAPE STRIPE ( 45310 70720 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 70720 ) ( 46080 70720 )
      NEW met2 0 + SHAPE STRIPE ( 45310 70720 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 70720 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 65280 ) ( 46100 65280 )
      NEW met3 0 + SHAPE STRIPE ( 45310 65280 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 65280 ) ( 46080 65280 )
      NEW met2 0 + SHAPE STRIPE ( 45310 65280 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 65280 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 59840 ) ( 46100 59840 )
      NEW met3 0 + SHAPE STRIPE ( 45310 59840 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 59840 ) ( 46080 59840 )
      NEW met2 0 + SHAPE STRIPE ( 45310 59840 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 59840 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 54400 ) ( 46100 54400 )
      NEW met3 0 + SHAPE STRIPE ( 45310 54400 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 54400 ) ( 46080 54400 )
      NEW met2 0 + SHAPE STRIPE ( 45310 54400 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 54400 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 48960 ) ( 46100 48960 )
      NEW met3 0 + SHAPE STRIPE ( 45310 48960 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 48960 ) ( 46080 48960 )
      NEW met2 0 + SHAPE STRIPE ( 45310 48960 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 48960 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 43520 ) ( 46100 43520 )
      NEW met3 0 + SHAPE STRIPE ( 45310 43520 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 43520 ) ( 46080 43520 )
      NEW met2 0 + SHAPE STRIPE ( 45310 43520 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 43520 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 38080 ) ( 46100 38080 )
      NEW met3 0 + SHAPE STRIPE ( 45310 38080 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 38080 ) ( 46080 38080 )
      NEW met2 0 + SHAPE STRIPE ( 45310 38080 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 38080 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 32640 ) ( 46100 32640 )
      NEW met3 0 + SHAPE STRIPE ( 45310 32640 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 32640 ) ( 46080 32640 )
      NEW met2 0 + SHAPE STRIPE ( 45310 32640 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 32640 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 27200 ) ( 46100 27200 )
      NEW met3 0 + SHAPE STRIPE ( 45310 27200 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 27200 ) ( 46080 27200 )
      NEW met2 0 + SHAPE STRIPE ( 45310 27200 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 27200 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 21760 ) ( 46100 21760 )
      NEW met3 0 + SHAPE STRIPE ( 45310 21760 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 21760 ) ( 46080 21760 )
      NEW met2 0 + SHAPE STRIPE ( 45310 21760 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 21760 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 16320 ) ( 46100 16320 )
      NEW met3 0 + SHAPE STRIPE ( 45310 16320 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 16320 ) ( 46080 16320 )
      NEW met2 0 + SHAPE STRIPE ( 45310 16320 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 16320 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 10880 ) ( 46100 10880 )
      NEW met3 0 + SHAPE STRIPE ( 45310 10880 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 10880 ) ( 46080 10880 )
      NEW met2 0 + SHAPE STRIPE ( 45310 10880 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 10880 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 44520 5440 ) ( 46100 5440 )
      NEW met3 0 + SHAPE STRIPE ( 45310 5440 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 44540 5440 ) ( 46080 5440 )
      NEW met2 0 + SHAPE STRIPE ( 45310 5440 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 45310 5440 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 70720 ) ( 18960 70720 )
      NEW met3 0 + SHAPE STRIPE ( 18170 70720 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 70720 ) ( 18940 70720 )
      NEW met2 0 + SHAPE STRIPE ( 18170 70720 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 70720 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 65280 ) ( 18960 65280 )
      NEW met3 0 + SHAPE STRIPE ( 18170 65280 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 65280 ) ( 18940 65280 )
      NEW met2 0 + SHAPE STRIPE ( 18170 65280 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 65280 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 59840 ) ( 18960 59840 )
      NEW met3 0 + SHAPE STRIPE ( 18170 59840 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 59840 ) ( 18940 59840 )
      NEW met2 0 + SHAPE STRIPE ( 18170 59840 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 59840 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 54400 ) ( 18960 54400 )
      NEW met3 0 + SHAPE STRIPE ( 18170 54400 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 54400 ) ( 18940 54400 )
      NEW met2 0 + SHAPE STRIPE ( 18170 54400 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 54400 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 48960 ) ( 18960 48960 )
      NEW met3 0 + SHAPE STRIPE ( 18170 48960 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 48960 ) ( 18940 48960 )
      NEW met2 0 + SHAPE STRIPE ( 18170 48960 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 48960 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 43520 ) ( 18960 43520 )
      NEW met3 0 + SHAPE STRIPE ( 18170 43520 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 43520 ) ( 18940 43520 )
      NEW met2 0 + SHAPE STRIPE ( 18170 43520 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 43520 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 38080 ) ( 18960 38080 )
      NEW met3 0 + SHAPE STRIPE ( 18170 38080 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 38080 ) ( 18940 38080 )
      NEW met2 0 + SHAPE STRIPE ( 18170 38080 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 38080 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 32640 ) ( 18960 32640 )
      NEW met3 0 + SHAPE STRIPE ( 18170 32640 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 32640 ) ( 18940 32640 )
      NEW met2 0 + SHAPE STRIPE ( 18170 32640 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 32640 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 27200 ) ( 18960 27200 )
      NEW met3 0 + SHAPE STRIPE ( 18170 27200 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 27200 ) ( 18940 27200 )
      NEW met2 0 + SHAPE STRIPE ( 18170 27200 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 27200 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 21760 ) ( 18960 21760 )
      NEW met3 0 + SHAPE STRIPE ( 18170 21760 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 21760 ) ( 18940 21760 )
      NEW met2 0 + SHAPE STRIPE ( 18170 21760 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 21760 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 16320 ) ( 18960 16320 )
      NEW met3 0 + SHAPE STRIPE ( 18170 16320 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 16320 ) ( 18940 16320 )
      NEW met2 0 + SHAPE STRIPE ( 18170 16320 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 16320 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 10880 ) ( 18960 10880 )
      NEW met3 0 + SHAPE STRIPE ( 18170 10880 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 10880 ) ( 18940 10880 )
      NEW met2 0 + SHAPE STRIPE ( 18170 10880 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 10880 ) via2_3_1600_480_1_5_320_320
      NEW met3 330 + SHAPE DRCFILL ( 17380 5440 ) ( 18960 5440 )
      NEW met3 0 + SHAPE STRIPE ( 18170 5440 ) via4_5_1600_480_1_4_400_400
      NEW met2 370 + SHAPE DRCFILL ( 17400 5440 ) ( 18940 5440 )
      NEW met2 0 + SHAPE STRIPE ( 18170 5440 ) via3_4_1600_480_1_4_400_400
      NEW met1 0 + SHAPE STRIPE ( 18170 5440 ) via2_3_1600_480_1_5_320_320 ;
END SPECIALNETS
NETS 97 ;
    - a[0] ( PIN a[0] ) ( a_reg_0 D ) + USE SIGNAL ;
    - a[1] ( PIN a[1] ) ( a_reg_1 D ) + USE SIGNAL ;
    - a[2] ( PIN a[2] ) ( a_reg_2 D ) + USE SIGNAL ;
    - a[3] ( PIN a[3] ) ( a_reg_3 D ) + USE SIGNAL ;
    - a[4] ( PIN a[4] ) ( a_reg_4 D ) + USE SIGNAL ;
    - a[5] ( PIN a[5] ) ( a_reg_5 D ) + USE SIGNAL ;
    - a[6] ( PIN a[6] ) ( a_reg_6 D ) + USE SIGNAL ;
    - a[7] ( PIN a[7] ) ( a_reg_7 D ) + USE SIGNAL ;
    - a_q[0] ( slice0_select A1 ) ( a_reg_0 Q ) + USE SIGNAL ;
    - a_q[1] ( slice1_select A1 ) ( a_reg_1 Q ) + USE SIGNAL ;
    - a_q[2] ( slice2_select A1 ) ( a_reg_2 Q ) + USE SIGNAL ;
    - a_q[3] ( slice3_select A1 ) ( a_reg_3 Q ) + USE SIGNAL ;
    - a_q[4] ( slice4_select A1 ) ( a_reg_4 Q ) + USE SIGNAL ;
    - a_q[5] ( slice5_select A1 ) ( a_reg_5 Q ) + USE SIGNAL ;
    - a_q[6] ( slice6_select A1 ) ( a_reg_6 Q ) + USE SIGNAL ;
    - a_q[7] ( slice7_select A1 ) ( a_reg_7 Q ) + USE SIGNAL ;
    - b[0] ( PIN b[0] ) ( b_reg_0 D ) + USE SIGNAL ;
    - b[1] ( PIN b[1] ) ( b_reg_1 D ) + USE SIGNAL ;
    - b[2] ( PIN b[2] ) ( b_reg_2 D ) + USE SIGNAL ;
    - b[3] ( PIN b[3] ) ( b_reg_3 D ) + USE SIGNAL ;
    - b[4] ( PIN b[4] ) ( b_reg_4 D ) + USE SIGNAL ;
    - b[5] ( PIN b[5] ) ( b_reg_5 D ) + USE SIGNAL ;
    - b[6] ( PIN b[6] ) ( b_reg_6 D ) + USE SIGNAL ;
    - b[7] ( PIN b[7] ) ( b_reg_7 D ) + USE SIGNAL ;
    - b_q[0] ( slice0_select B1 ) ( b_reg_0 Q ) + USE SIGNAL ;
    - b_q[1] ( slice1_select B1 ) ( b_reg_1 Q ) + USE SIGNAL ;
    - b_q[2] ( slice2_select B1 ) ( b_reg_2 Q ) + USE SIGNAL ;
    - b_q[3] ( slice3_select B1 ) ( b_reg_3 Q ) + USE SIGNAL ;
    - b_q[4] ( slice4_select B1 ) ( b_reg_4 Q ) + USE SIGNAL ;
    - b_q[5] ( slice5_select B1 ) ( b_reg_5 Q ) + USE SIGNAL ;
    - b_q[6] ( slice6_select B1 ) ( b_reg_6 Q ) + USE SIGNAL ;
    - b_q[7] ( slice7_select B1 ) ( b_reg_7 Q ) + USE SIGNAL ;
    - c[0] ( PIN c[0] ) ( c_reg_0 D ) + USE SIGNAL ;
    - c[1] ( PIN c[1] ) ( c_reg_1 D ) + USE SIGNAL ;
    - c[2] ( PIN c[2] ) ( c_reg_2 D ) + USE SIGNAL ;
    - c[3] ( PIN c[3] ) ( c_reg_3 D ) + USE SIGNAL ;
    - c[4] ( PIN c[4] ) ( c_reg_4 D ) + USE SIGNAL ;
    - c[5] ( PIN c[5] ) ( c_reg_5 D ) + USE SIGNAL ;
    - c[6] ( PIN c[6] ) ( c_reg_6 D ) + USE SIGNAL ;
    - c[7] ( PIN c[7] ) ( c_reg_7 D ) + USE SIGNAL ;
    - c_q[0] ( slice0_xnor A2 ) ( slice0_nand C ) ( slice0_nand B ) ( c_reg_0 Q ) + USE SIGNAL ;
    - c_q[1] ( slice1_xnor A2 ) ( slice1_nand C ) ( slice1_nand B ) ( c_reg_1 Q ) + USE SIGNAL ;
    - c_q[2] ( slice2_xnor A2 ) ( slice2_nand C ) ( slice2_nand B ) ( c_reg_2 Q ) + USE SIGNAL ;
    - c_q[3] ( slice3_xnor A2 ) ( slice3_nand C ) ( slice3_nand B ) ( c_reg_3 Q ) + USE SIGNAL ;
    - c_q[4] ( slice4_xnor A2 ) ( slice4_nand C ) ( slice4_nand B ) ( c_reg_4 Q ) + USE SIGNAL ;
    - c_q[5] ( slice5_xnor A2 ) ( slice5_nand C ) ( slice5_nand B ) ( c_reg_5 Q ) + USE SIGNAL ;
    - c_q[6] ( slice6_xnor A2 ) ( slice6_nand C ) ( slice6_nand B ) ( c_reg_6 Q ) + USE SIGNAL ;
    - c_q[7] ( slice7_xnor A2 ) ( slice7_nand C ) ( slice7_nand B ) ( c_reg_7 Q ) + USE SIGNAL ;
    - clk ( PIN clk ) ( zero_reg CLK ) ( sel_reg CLK ) ( eq_reg CLK ) ( c_reg_7 CLK ) ( c_reg_6 CLK ) ( c_reg_5 CLK )
      ( c_reg_4 CLK ) ( c_reg_3 CLK ) ( c_reg_2 CLK ) ( c_reg_1 CLK ) ( c_reg_0 CLK ) ( b_reg_7 CLK ) ( b_reg_6 CLK ) ( b_reg_5 CLK )
      ( b_reg_4 CLK ) ( b_reg_3 CLK ) ( b_reg_2 CLK ) ( b_reg_1 CLK ) ( b_reg_0 CLK ) ( a_reg_7 CLK ) ( a_reg_6 CLK ) ( a_reg_5 CLK )
      ( a_reg_4 CLK ) ( a_reg_3 CLK ) ( a_reg_2 CLK ) ( a_reg_1 CLK ) ( a_reg_0 CLK ) + USE SIGNAL ;
    - e[0] ( slice0_xnor Y ) ( eq_nand_0 A ) + USE SIGNAL ;
    - e[1] ( slice1_xnor Y ) ( eq_nand_0 B ) + USE SIGNAL ;
    - e[2] ( slice2_xnor Y ) ( eq_nand_0 C ) + USE SIGNAL ;
    - e[3] ( slice3_xnor Y ) ( eq_nand_1 A ) + USE SIGNAL ;
    - e[4] ( slice4_xnor Y ) ( eq_nand_1 B ) + USE SIGNAL ;
    - e[5] ( slice5_xnor Y ) ( eq_nand_1 C ) + USE SIGNAL ;
    - e[6] ( slice6_xnor Y ) ( eq_nand_2 B1 ) + USE SIGNAL ;
    - e[7] ( slice7_xnor Y ) ( eq_nand_2 B2 ) + USE SIGNAL ;
    - eq ( PIN eq ) ( eq_reg Q ) + USE SIGNAL ;
    - eq_d ( eq_reg D ) ( eq_invert Y ) + USE SIGNAL ;
    - eq_low[0] ( eq_nor A ) ( eq_nand_0 Y ) + USE SIGNAL ;
    - eq_low[1] ( eq_nor B ) ( eq_nand_1 Y ) + USE SIGNAL ;
    - eq_n ( eq_nand_2 Y ) ( eq_invert A ) + USE SIGNAL ;
    - eq_six ( eq_nor Y ) ( eq_nand_2 C1 ) + USE SIGNAL ;
    - sel ( PIN sel ) ( sel_reg D ) + USE SIGNAL ;
    - sel_n ( slice7_select B2 ) ( slice6_select B2 ) ( slice5_select B2 ) ( slice4_select B2 ) ( slice3_select B2 ) ( slice2_select B2 ) ( slice1_select B2 )
      ( slice0_select B2 ) ( sel_invert Y ) + USE SIGNAL ;
    - sel_q ( slice7_select A2 ) ( slice6_select A2 ) ( slice5_select A2 ) ( slice4_select A2 ) ( slice3_select A2 ) ( slice2_select A2 ) ( slice1_select A2 )
      ( slice0_select A2 ) ( sel_reg Q ) ( sel_invert A ) + USE SIGNAL ;
    - t[0] ( slice0_xnor B1 ) ( slice0_nand Y ) + USE SIGNAL ;
    - t[1] ( slice1_xnor B1 ) ( slice1_nand Y ) + USE SIGNAL ;
    - t[2] ( slice2_xnor B1 ) ( slice2_nand Y ) + USE SIGNAL ;
    - t[3] ( slice3_xnor B1 ) ( slice3_nand Y ) + USE SIGNAL ;
    - t[4] ( slice4_xnor B1 ) ( slice4_nand Y ) + USE SIGNAL ;
    - t[5] ( slice5_xnor B1 ) ( slice5_nand Y ) + USE SIGNAL ;
    - t[6] ( slice6_xnor B1 ) ( slice6_nand Y ) + USE SIGNAL ;
    - t[7] ( slice7_xnor B1 ) ( slice7_nand Y ) + USE SIGNAL ;
    - tie_low ( tie LO ) ( eq_nand_2 A1 ) + USE SIGNAL ;
    - y[0] ( slice0_xnor A1 ) ( slice0_nand A ) ( slice0_invert Y ) + USE SIGNAL ;
    - y[1] ( slice1_xnor A1 ) ( slice1_nand A ) ( slice1_invert Y ) + USE SIGNAL ;
    - y[2] ( slice2_xnor A1 ) ( slice2_nand A ) ( slice2_invert Y ) + USE SIGNAL ;
    - y[3] ( slice3_xnor A1 ) ( slice3_nand A ) ( slice3_invert Y ) + USE SIGNAL ;
    - y[4] ( slice4_xnor A1 ) ( slice4_nand A ) ( slice4_invert Y ) + USE SIGNAL ;
    - y[5] ( slice5_xnor A1 ) ( slice5_nand A ) ( slice5_invert Y ) + USE SIGNAL ;
    - y[6] ( slice6_xnor A1 ) ( slice6_nand A ) ( slice6_invert Y ) + USE SIGNAL ;
    - y[7] ( slice7_xnor A1 ) ( slice7_nand A ) ( slice7_invert Y ) + USE SIGNAL ;
    - y_n[0] ( zero_nand_0 A ) ( slice0_select Y ) ( slice0_invert A ) + USE SIGNAL ;
    - y_n[1] ( zero_nand_0 B ) ( slice1_select Y ) ( slice1_invert A ) + USE SIGNAL ;
    - y_n[2] ( zero_nand_0 C ) ( slice2_select Y ) ( slice2_invert A ) + USE SIGNAL ;
    - y_n[3] ( zero_nand_1 A ) ( slice3_select Y ) ( slice3_invert A ) + USE SIGNAL ;
    - y_n[4] ( zero_nand_1 B ) ( slice4_select Y ) ( slice4_invert A ) + USE SIGNAL ;
    - y_n[5] ( zero_nand_1 C ) ( slice5_select Y ) ( slice5_invert A ) + USE SIGNAL ;
    - y_n[6] ( zero_nand_2 B ) ( slice6_select Y ) ( slice6_invert A ) + USE SIGNAL ;
    - y_n[7] ( zero_nand_2 C ) ( slice7_select Y ) ( slice7_invert A ) + USE SIGNAL ;
    - zero ( PIN zero ) ( zero_reg Q ) + USE SIGNAL ;
    - zero_d ( zero_reg D ) ( zero_invert Y ) + USE SIGNAL ;
    - zero_low[0] ( zero_nor A ) ( zero_nand_0 Y ) + USE SIGNAL ;
    - zero_low[1] ( zero_nor B ) ( zero_nand_1 Y ) + USE SIGNAL ;
    - zero_n ( zero_nand_2 Y ) ( zero_invert A ) + USE SIGNAL ;
    - zero_six ( zero_nor Y ) ( zero_nand_2 A ) + USE SIGNAL ;
END NETS
END DESIGN
