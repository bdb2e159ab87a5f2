/* The function string has no closing quote */
library (case_unterminated_string) {
    cell (case_inv) {
        area : 2.25;
        pin (Y) {
            direction : output;
            function : "!A;
        }
    }
}
