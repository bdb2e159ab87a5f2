/* A table names a template that the library does not hold and gives no index */
library (case_no_template) {
    cell (case_inv) {
        area : 2.25;
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (delay_3x4) {
                    values ("0.020, 0.030, 0.060, 0.180", \
                            "0.040, 0.052, 0.085, 0.210", \
                            "0.100, 0.115, 0.160, 0.300");
                }
            }
        }
    }
}
