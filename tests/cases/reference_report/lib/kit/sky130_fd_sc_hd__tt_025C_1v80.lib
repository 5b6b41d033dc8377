library ("kit") {
    cell ("sky130_fd_sc_hd__xor2_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.2, 0.3", "0.4, 0.5");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.3, 0.4", "0.5, 0.6");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.4, 0.5", "0.6, 0.7");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_4") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.6, 0.7", "0.8, 0.9");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.7, 0.8", "0.9, 1.0");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.8, 0.9", "1.0, 1.1");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.9, 1.0", "1.1, 1.2");
                }
            }
        }
    }
}
