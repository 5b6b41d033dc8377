library ("t") {
    cell ("sarto_t__xor2_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.13, 0.23", "0.33, 0.43");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.23, 0.33", "0.43, 0.53");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.33, 0.43", "0.53, 0.63");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.43, 0.53", "0.63, 0.73");
                }
            }
        }
    }
    cell ("sarto_t__xnor2_4") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.63, 0.73", "0.83, 0.93");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.73, 0.83", "0.93, 1.03");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.83, 0.93", "1.03, 1.13");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.93, 1.03", "1.13, 1.23");
                }
            }
        }
    }
}
