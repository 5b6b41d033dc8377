library ("sarto_s__tt_025C_1v80") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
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

    cell ("sarto_s__p") {
        area : 7.5072;
        cell_leakage_power : 2.0;
        leakage_power () {
            when : "!A";
            value : 1.0;
        }
        leakage_power () {
            when : "A";
            value : 3.0;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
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
                    values("0.0300, 0.0450, 0.0800", \
                    "0.0400, 0.0550, 0.0900", \
                    "0.0600, 0.0750, 0.1100");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0200, 0.0320, 0.0600", \
                    "0.0240, 0.0360, 0.0640", \
                    "0.0300, 0.0420, 0.0700");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0400, 0.0550, 0.0900", \
                    "0.0500, 0.0650, 0.1000", \
                    "0.0700, 0.0850, 0.1200");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("0.01, 0.02, 0.04");
                    values("0.0100, 0.0220, 0.0500", \
                    "0.0140, 0.0260, 0.0540", \
                    "0.0200, 0.0320, 0.0600");
                }
            }
        }
    }
}
