library ("kitlib__ss_100C_1v60") {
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

    cell ("kitlib__p") {
        area : 8.7584;
        cell_leakage_power : 0.45000000000000007;
        leakage_power () {
            when : "!A";
            value : 0.30000000000000004;
        }
        leakage_power () {
            when : "A";
            value : 0.6000000000000001;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0090;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1("0.1, 0.25, 0.35");
                    index_2("0.01, 0.035, 0.05");
                    values("0.0300, 0.0600, 0.1350", \
                    "0.0900, 0.1500, 0.2550", \
                    "0.2250, 0.3150, 0.4500");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.1, 0.25, 0.35");
                    index_2("0.01, 0.035, 0.05");
                    values("0.0150, 0.0450, 0.1050", \
                    "0.0600, 0.1050, 0.1800", \
                    "0.1500, 0.2100, 0.3000");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.1, 0.25, 0.35");
                    index_2("0.01, 0.035, 0.05");
                    values("0.0450, 0.0750, 0.1500", \
                    "0.1050, 0.1650, 0.2700", \
                    "0.2400, 0.3300, 0.4650");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.1, 0.25, 0.35");
                    index_2("0.01, 0.035, 0.05");
                    values("0.0150, 0.0300, 0.0600", \
                    "0.0450, 0.0750, 0.1200", \
                    "0.1050, 0.1500, 0.2250");
                }
            }
        }
    }
}
