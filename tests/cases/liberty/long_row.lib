/* The second row holds five values for four index_2 entries */
library (case_long_row) {
    cell (case_inv) {
        area : 2.25;
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (delay_3x4) {
                    index_1 ("0.01, 0.05, 0.25");
                    index_2 ("0.001, 0.004, 0.016, 0.064");
                    values ("0.020, 0.030, 0.060, 0.180", \
                            "0.040, 0.052, 0.085, 0.210, 0.330", \
                            "0.100, 0.115, 0.160, 0.300");
                }
            }
        }
    }
}
