/* The area is a word, not a number */
library (case_bad_area) {
    cell (case_inv) {
        area : small;
    }
}
