library ("hd_ref") {
    cell ("sky130_fd_sc_hd__xor2_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.11, 0.21", "0.31, 0.41");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.21, 0.31", "0.41, 0.51");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.31, 0.41", "0.51, 0.61");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.05");
                    values("0.41, 0.51", "0.61, 0.71");
                }
            }
        }
    }
}
