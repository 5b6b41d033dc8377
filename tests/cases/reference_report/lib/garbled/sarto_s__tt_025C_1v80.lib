library ("x") {
    cell ("kitlib__p") {
        area : 1.0;
