library ("sarto_t__tt_025C_1v80") {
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
}
