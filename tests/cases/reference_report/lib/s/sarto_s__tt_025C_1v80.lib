library ("s") {
    cell ("sarto_s__xor2_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.12, 0.22", "0.32, 0.42");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.22, 0.32", "0.42, 0.52");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.32, 0.42", "0.52, 0.62");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.42, 0.52", "0.62, 0.72");
                }
            }
        }
    }
    cell ("sarto_s__xnor2_4") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.62, 0.72", "0.82, 0.92");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.72, 0.82", "0.92, 1.02");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.82, 0.92", "1.02, 1.12");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.92, 1.02", "1.12, 1.22");
                }
            }
        }
    }
}
