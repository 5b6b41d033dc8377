library ("arcs") {
    cell ("kitlib__p") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.2, 0.2", "0.2, 0.2");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.5, 0.5", "0.5, 0.5");
                }
            }
        }
    }
}
