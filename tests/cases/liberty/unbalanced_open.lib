/* One closing brace missing, so the library group is never closed */
library (case_unbalanced_open) {
    time_unit : "1ns";
    cell (case_inv) {
        area : 2.25;
        pin (A) {
            direction : input;
            capacitance : 0.0018;
        }
}
