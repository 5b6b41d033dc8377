library ("sarto_t__ss_100C_1v60") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_operating_conditions : "ss_100C_1v60";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("sarto_t__p") {
        area : 14.0760;
        cell_leakage_power : 0.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0048;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.04;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0360, 0.0540, 0.0960", \
                    "0.0480, 0.0660, 0.1080", \
                    "0.0720, 0.0900, 0.1320");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0240, 0.0384, 0.0720", \
                    "0.0288, 0.0432, 0.0768", \
                    "0.0360, 0.0504, 0.0840");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0480, 0.0660, 0.1080", \
                    "0.0600, 0.0780, 0.1200", \
                    "0.0840, 0.1020, 0.1440");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0120, 0.0264, 0.0600", \
                    "0.0168, 0.0312, 0.0648", \
                    "0.0240, 0.0384, 0.0720");
                }
            }
        }
    }
}
