VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 10880 ) ;
ROW ROW_0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 0 0 ) N ;
    - reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED ( 460 0 ) N ;
    - inverter efslice__inv_4 + PLACED ( 0 5440 ) N ;
END COMPONENTS
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -140 ) ( 140 140 )
        + PLACED ( 4600 10740 ) N ;
END PINS
NETS 1 ;
    - clk ( PIN clk ) ( reg_0 CLK ) ;
END NETS
END DESIGN
