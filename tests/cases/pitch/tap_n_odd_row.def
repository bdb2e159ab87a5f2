# The six-column dp8_placed.def from before the slices had edge tap columns, with one more kit tap, N on kit row 1, whose VGND is above
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN dp8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 74520 76160 ) ;
ROW ROW_0 efslice_dh 4600 5440 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_1 efslice_dh 4600 10880 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_2 efslice_dh 4600 16320 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_3 efslice_dh 4600 21760 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_4 efslice_dh 4600 27200 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_5 efslice_dh 4600 32640 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_6 efslice_dh 4600 38080 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_7 efslice_dh 4600 43520 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_8 efslice_dh 4600 48960 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_9 efslice_dh 4600 54400 FS DO 142 BY 1 STEP 460 0 ;
ROW ROW_10 efslice_dh 4600 59840 N DO 142 BY 1 STEP 460 0 ;
ROW ROW_11 efslice_dh 4600 65280 FS DO 142 BY 1 STEP 460 0 ;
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
COMPONENTS 88 ;
    - TAP_TAPCELL_ROW_1_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 8160 ) N ;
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
    - slice0_invert efslice__inv_4 + FIXED ( 20700 16320 ) N ;
    - slice0_nand efslice__nand3_2 + FIXED ( 23000 16320 ) N ;
    - slice0_select efslice__a22oi_2 + FIXED ( 13800 16320 ) N ;
    - slice0_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 16320 ) N ;
    - slice0_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 19040 ) FS ;
    - slice0_xnor efslice__o21ai_2 + FIXED ( 26680 16320 ) N ;
    - slice1_invert efslice__inv_4 + FIXED ( 20700 21760 ) N ;
    - slice1_nand efslice__nand3_2 + FIXED ( 23000 21760 ) N ;
    - slice1_select efslice__a22oi_2 + FIXED ( 13800 21760 ) N ;
    - slice1_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 21760 ) N ;
    - slice1_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 24480 ) FS ;
    - slice1_xnor efslice__o21ai_2 + FIXED ( 26680 21760 ) N ;
    - slice2_invert efslice__inv_4 + FIXED ( 20700 27200 ) N ;
    - slice2_nand efslice__nand3_2 + FIXED ( 23000 27200 ) N ;
    - slice2_select efslice__a22oi_2 + FIXED ( 13800 27200 ) N ;
    - slice2_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 27200 ) N ;
    - slice2_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 29920 ) FS ;
    - slice2_xnor efslice__o21ai_2 + FIXED ( 26680 27200 ) N ;
    - slice3_invert efslice__inv_4 + FIXED ( 20700 32640 ) N ;
    - slice3_nand efslice__nand3_2 + FIXED ( 23000 32640 ) N ;
    - slice3_select efslice__a22oi_2 + FIXED ( 13800 32640 ) N ;
    - slice3_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 32640 ) N ;
    - slice3_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 35360 ) FS ;
    - slice3_xnor efslice__o21ai_2 + FIXED ( 26680 32640 ) N ;
    - slice4_invert efslice__inv_4 + FIXED ( 20700 38080 ) N ;
    - slice4_nand efslice__nand3_2 + FIXED ( 23000 38080 ) N ;
    - slice4_select efslice__a22oi_2 + FIXED ( 13800 38080 ) N ;
    - slice4_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 38080 ) N ;
    - slice4_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 40800 ) FS ;
    - slice4_xnor efslice__o21ai_2 + FIXED ( 26680 38080 ) N ;
    - slice5_invert efslice__inv_4 + FIXED ( 20700 43520 ) N ;
    - slice5_nand efslice__nand3_2 + FIXED ( 23000 43520 ) N ;
    - slice5_select efslice__a22oi_2 + FIXED ( 13800 43520 ) N ;
    - slice5_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 43520 ) N ;
    - slice5_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 46240 ) FS ;
    - slice5_xnor efslice__o21ai_2 + FIXED ( 26680 43520 ) N ;
    - slice6_invert efslice__inv_4 + FIXED ( 20700 48960 ) N ;
    - slice6_nand efslice__nand3_2 + FIXED ( 23000 48960 ) N ;
    - slice6_select efslice__a22oi_2 + FIXED ( 13800 48960 ) N ;
    - slice6_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 48960 ) N ;
    - slice6_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 51680 ) FS ;
    - slice6_xnor efslice__o21ai_2 + FIXED ( 26680 48960 ) N ;
    - slice7_invert efslice__inv_4 + FIXED ( 20700 54400 ) N ;
    - slice7_nand efslice__nand3_2 + FIXED ( 23000 54400 ) N ;
    - slice7_select efslice__a22oi_2 + FIXED ( 13800 54400 ) N ;
    - slice7_tap_lower sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 54400 ) N ;
    - slice7_tap_upper sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 20240 57120 ) FS ;
    - slice7_xnor efslice__o21ai_2 + FIXED ( 26680 54400 ) N ;
    - tie sky130_fd_sc_hd__conb_1 ;
    - zero_invert efslice__inv_4 ;
    - zero_nand_0 efslice__nand3_2 ;
    - zero_nand_1 efslice__nand3_2 ;
    - zero_nand_2 efslice__nand3_2 ;
    - zero_nor efslice__nor2_2 ;
    - zero_reg sky130_fd_sc_hd__dfxtp_1 ;
END COMPONENTS
PINS 28 ;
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
