/* One closing brace too many after the cell */
library (case_unbalanced_close) {
    time_unit : "1ns";
    cell (case_inv) {
        area : 2.25;
        pin (A) {
            direction : input;
            capacitance : 0.0018;
        }
    }
    }
}
