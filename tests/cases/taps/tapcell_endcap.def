# Written by OpenROAD from tests/cases/taps/tapcell_run.tcl (ENDCAP=1 openroad -exit -no_init tests/cases/taps/tapcell_run.tcl) on build/dp8/2_slices.odb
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
COMPONENTS 179 ;
    - PHY_EDGE_ROW_12_Left_24 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 5440 ) N ;
    - PHY_EDGE_ROW_12_Right_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 5440 ) FN ;
    - PHY_EDGE_ROW_13_Left_25 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 8160 ) FS ;
    - PHY_EDGE_ROW_13_Right_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 8160 ) S ;
    - PHY_EDGE_ROW_14_Left_26 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 10880 ) N ;
    - PHY_EDGE_ROW_14_Right_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 10880 ) FN ;
    - PHY_EDGE_ROW_15_Left_27 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 13600 ) FS ;
    - PHY_EDGE_ROW_15_Right_3 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 13600 ) S ;
    - PHY_EDGE_ROW_16_Left_28 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 16320 ) N ;
    - PHY_EDGE_ROW_16_Right_4 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 16320 ) FN ;
    - PHY_EDGE_ROW_17_Left_29 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 19040 ) FS ;
    - PHY_EDGE_ROW_17_Right_5 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 19040 ) S ;
    - PHY_EDGE_ROW_18_Left_30 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 21760 ) N ;
    - PHY_EDGE_ROW_18_Right_6 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 21760 ) FN ;
    - PHY_EDGE_ROW_19_Left_31 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 24480 ) FS ;
    - PHY_EDGE_ROW_19_Right_7 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 24480 ) S ;
    - PHY_EDGE_ROW_20_Left_32 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 27200 ) N ;
    - PHY_EDGE_ROW_20_Right_8 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 27200 ) FN ;
    - PHY_EDGE_ROW_21_Left_33 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 29920 ) FS ;
    - PHY_EDGE_ROW_21_Right_9 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 29920 ) S ;
    - PHY_EDGE_ROW_22_Left_34 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 32640 ) N ;
    - PHY_EDGE_ROW_22_Right_10 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 32640 ) FN ;
    - PHY_EDGE_ROW_23_Left_35 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 35360 ) FS ;
    - PHY_EDGE_ROW_23_Right_11 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 35360 ) S ;
    - PHY_EDGE_ROW_24_Left_36 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 38080 ) N ;
    - PHY_EDGE_ROW_24_Right_12 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 38080 ) FN ;
    - PHY_EDGE_ROW_25_Left_37 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 40800 ) FS ;
    - PHY_EDGE_ROW_25_Right_13 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 40800 ) S ;
    - PHY_EDGE_ROW_26_Left_38 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 43520 ) N ;
    - PHY_EDGE_ROW_26_Right_14 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 43520 ) FN ;
    - PHY_EDGE_ROW_27_Left_39 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 46240 ) FS ;
    - PHY_EDGE_ROW_27_Right_15 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 46240 ) S ;
    - PHY_EDGE_ROW_28_Left_40 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 48960 ) N ;
    - PHY_EDGE_ROW_28_Right_16 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 48960 ) FN ;
    - PHY_EDGE_ROW_29_Left_41 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 51680 ) FS ;
    - PHY_EDGE_ROW_29_Right_17 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 51680 ) S ;
    - PHY_EDGE_ROW_30_Left_42 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 54400 ) N ;
    - PHY_EDGE_ROW_30_Right_18 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 54400 ) FN ;
    - PHY_EDGE_ROW_31_Left_43 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 57120 ) FS ;
    - PHY_EDGE_ROW_31_Right_19 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 57120 ) S ;
    - PHY_EDGE_ROW_32_Left_44 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 59840 ) N ;
    - PHY_EDGE_ROW_32_Right_20 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 59840 ) FN ;
    - PHY_EDGE_ROW_33_Left_45 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 62560 ) FS ;
    - PHY_EDGE_ROW_33_Right_21 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 62560 ) S ;
    - PHY_EDGE_ROW_34_Left_46 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 65280 ) N ;
    - PHY_EDGE_ROW_34_Right_22 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 65280 ) FN ;
    - PHY_EDGE_ROW_35_Left_47 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 4600 68000 ) FS ;
    - PHY_EDGE_ROW_35_Right_23 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 69460 68000 ) S ;
    - TAP_TAPCELL_ROW_12_48 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 5440 ) N ;
    - TAP_TAPCELL_ROW_12_49 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 5440 ) N ;
    - TAP_TAPCELL_ROW_12_50 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 5440 ) N ;
    - TAP_TAPCELL_ROW_12_51 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 5440 ) N ;
    - TAP_TAPCELL_ROW_13_52 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 8160 ) FS ;
    - TAP_TAPCELL_ROW_13_53 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 8160 ) FS ;
    - TAP_TAPCELL_ROW_14_54 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 10880 ) N ;
    - TAP_TAPCELL_ROW_14_55 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 10880 ) N ;
    - TAP_TAPCELL_ROW_15_56 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 13600 ) FS ;
    - TAP_TAPCELL_ROW_15_57 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 13600 ) FS ;
    - TAP_TAPCELL_ROW_16_58 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 16320 ) N ;
    - TAP_TAPCELL_ROW_17_59 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 19040 ) FS ;
    - TAP_TAPCELL_ROW_17_60 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 19040 ) FS ;
    - TAP_TAPCELL_ROW_18_61 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 21760 ) N ;
    - TAP_TAPCELL_ROW_19_62 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 24480 ) FS ;
    - TAP_TAPCELL_ROW_19_63 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 24480 ) FS ;
    - TAP_TAPCELL_ROW_20_64 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 27200 ) N ;
    - TAP_TAPCELL_ROW_21_65 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 29920 ) FS ;
    - TAP_TAPCELL_ROW_21_66 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 29920 ) FS ;
    - TAP_TAPCELL_ROW_22_67 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 32640 ) N ;
    - TAP_TAPCELL_ROW_23_68 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 35360 ) FS ;
    - TAP_TAPCELL_ROW_23_69 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 35360 ) FS ;
    - TAP_TAPCELL_ROW_24_70 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 38080 ) N ;
    - TAP_TAPCELL_ROW_25_71 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 40800 ) FS ;
    - TAP_TAPCELL_ROW_25_72 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 40800 ) FS ;
    - TAP_TAPCELL_ROW_26_73 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 43520 ) N ;
    - TAP_TAPCELL_ROW_27_74 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 46240 ) FS ;
    - TAP_TAPCELL_ROW_27_75 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 46240 ) FS ;
    - TAP_TAPCELL_ROW_28_76 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 48960 ) N ;
    - TAP_TAPCELL_ROW_29_77 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 51680 ) FS ;
    - TAP_TAPCELL_ROW_29_78 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 51680 ) FS ;
    - TAP_TAPCELL_ROW_30_79 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 54400 ) N ;
    - TAP_TAPCELL_ROW_31_80 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 57120 ) FS ;
    - TAP_TAPCELL_ROW_31_81 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 57120 ) FS ;
    - TAP_TAPCELL_ROW_32_82 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 59840 ) N ;
    - TAP_TAPCELL_ROW_32_83 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 59840 ) N ;
    - TAP_TAPCELL_ROW_33_84 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 62560 ) FS ;
    - TAP_TAPCELL_ROW_33_85 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 62560 ) FS ;
    - TAP_TAPCELL_ROW_34_86 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 65280 ) N ;
    - TAP_TAPCELL_ROW_34_87 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 65280 ) N ;
    - TAP_TAPCELL_ROW_35_88 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 18400 68000 ) FS ;
    - TAP_TAPCELL_ROW_35_89 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 32200 68000 ) FS ;
    - TAP_TAPCELL_ROW_35_90 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 46000 68000 ) FS ;
    - TAP_TAPCELL_ROW_35_91 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 59800 68000 ) FS ;
    - a_reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6900 13600 ) FS ;
    - a_reg_1 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 19040 ) FS ;
    - a_reg_2 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 24480 ) FS ;
    - a_reg_3 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 32640 ) N ;
    - a_reg_4 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 43520 ) N ;
    - a_reg_5 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 51680 ) FS ;
    - a_reg_6 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 57120 ) FS ;
    - a_reg_7 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6900 68000 ) FS ;
    - b_reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 11040 8160 ) FS ;
    - b_reg_1 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6900 10880 ) N ;
    - b_reg_2 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 27200 ) N ;
    - b_reg_3 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 35360 ) FS ;
    - b_reg_4 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6440 46240 ) FS ;
    - b_reg_5 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 9660 65280 ) N ;
    - b_reg_6 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 10580 62560 ) FS ;
    - b_reg_7 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 10120 59840 ) N ;
    - c_reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 21620 10880 ) N ;
    - c_reg_1 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 22080 8160 ) FS ;
    - c_reg_2 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 28980 10880 ) N ;
    - c_reg_3 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 41400 29920 ) FS ;
    - c_reg_4 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 42320 40800 ) FS ;
    - c_reg_5 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 34040 62560 ) FS ;
    - c_reg_6 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 22080 59840 ) N ;
    - c_reg_7 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 22540 62560 ) FS ;
    - eq_invert efslice__inv_4 + PLACED ( 40480 54400 ) FS ;
    - eq_nand_0 efslice__nand3_2 + PLACED ( 33580 21760 ) FS ;
    - eq_nand_1 efslice__nand3_2 + PLACED ( 33580 32640 ) FS ;
    - eq_nand_2 efslice__a21oai_2 + PLACED ( 36340 48960 ) N ;
    - eq_nor efslice__nor2_2 + PLACED ( 37720 27200 ) N ;
    - eq_reg sky130_fd_sc_hd__dfxtp_1 + PLACED ( 41400 62560 ) FS ;
    - sel_invert efslice__inv_4 + PLACED ( 14260 10880 ) FS ;
    - sel_reg sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6900 5440 ) N ;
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
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 39100 54400 ) N ;
    - zero_invert efslice__inv_4 + PLACED ( 29900 59840 ) N ;
    - zero_nand_0 efslice__nand3_2 + PLACED ( 37260 21760 ) FS ;
    - zero_nand_1 efslice__nand3_2 + PLACED ( 32660 43520 ) FS ;
    - zero_nand_2 efslice__nand3_2 + PLACED ( 32660 54400 ) FS ;
    - zero_nor efslice__nor2_2 + PLACED ( 33580 38080 ) N ;
    - zero_reg sky130_fd_sc_hd__dfxtp_1 + PLACED ( 30360 65280 ) N ;
END COMPONENTS
PINS 28 ;
    - a[0] + NET a[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 13940 ) N ;
    - a[1] + NET a[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 19380 ) N ;
    - a[2] + NET a[2] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 27540 ) N ;
    - a[3] + NET a[3] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 35700 ) N ;
    - a[4] + NET a[4] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 45220 ) N ;
    - a[5] + NET a[5] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 52020 ) N ;
    - a[6] + NET a[6] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 58820 ) N ;
    - a[7] + NET a[7] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 62900 ) N ;
    - b[0] + NET b[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 12190 242 ) N ;
    - b[1] + NET b[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 11270 242 ) N ;
    - b[2] + NET b[2] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 28900 ) N ;
    - b[3] + NET b[3] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 37060 ) N ;
    - b[4] + NET b[4] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 46580 ) N ;
    - b[5] + NET b[5] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 10350 75917 ) N ;
    - b[6] + NET b[6] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 12190 75917 ) N ;
    - b[7] + NET b[7] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 11270 75917 ) N ;
    - c[0] + NET c[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 25070 242 ) N ;
    - c[1] + NET c[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 24150 242 ) N ;
    - c[2] + NET c[2] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 39790 242 ) N ;
    - c[3] + NET c[3] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 74120 34340 ) N ;
    - c[4] + NET c[4] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 74120 41140 ) N ;
    - c[5] + NET c[5] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 41630 75917 ) N ;
    - c[6] + NET c[6] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 24150 75917 ) N ;
    - c[7] + NET c[7] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 25070 75917 ) N ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 64260 ) N ;
    - eq + NET eq + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 49910 75917 ) N ;
    - sel + NET sel + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + PLACED ( 400 11220 ) N ;
    - zero + NET zero + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -242 ) ( 70 243 )
        + PLACED ( 37030 75917 ) N ;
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
