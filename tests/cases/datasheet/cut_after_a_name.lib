library (x) {
    time_unit