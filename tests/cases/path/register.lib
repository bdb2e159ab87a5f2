library ("register_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    /* a register of another drive first, whose D must not be taken */
    cell ("sky130_fd_sc_hd__dfxtp_2") {
        pin ("D") {
            capacitance : 0.0017460000;
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0017940000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0016780000;
            direction : "input";
            fall_capacitance : 0.0016810000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1686861000, 0.8333333000, 2.5000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
