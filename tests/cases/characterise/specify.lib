library ("sarto_case__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sarto_case__xor2_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("0.11, 0.12, 0.13, 0.14", \
                        "0.21, 0.22, 0.23, 0.24", \
                        "0.31, 0.32, 0.33, 0.34", \
                        "0.41, 0.42, 0.43, 0.44");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("1.11, 1.12, 1.13, 1.14", \
                        "1.21, 1.22, 1.23, 1.24", \
                        "1.31, 1.32, 1.33, 1.34", \
                        "1.41, 1.42, 1.43, 1.44");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("2.11, 2.12, 2.13, 2.14", \
                        "2.21, 2.22, 2.23, 2.24", \
                        "2.31, 2.32, 2.33, 2.34", \
                        "2.41, 2.42, 2.43, 2.44");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("3.11, 3.12, 3.13, 3.14", \
                        "3.21, 3.22, 3.23, 3.24", \
                        "3.31, 3.32, 3.33, 3.34", \
                        "3.41, 3.42, 3.43, 3.44");
                }
            }
        }
    }
    cell ("sarto_case__xor3_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B&!C | B&C";
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("0.11, 0.12, 0.13, 0.14", \
                        "0.21, 0.22, 0.23, 0.24", \
                        "0.31, 0.32, 0.33, 0.34", \
                        "0.41, 0.42, 0.43, 0.44");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("1.11, 1.12, 1.13, 1.14", \
                        "1.21, 1.22, 1.23, 1.24", \
                        "1.31, 1.32, 1.33, 1.34", \
                        "1.41, 1.42, 1.43, 1.44");
                }
            }
        }
    }
    cell ("sarto_case__inv_4") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16");
                    index_2("0.001, 0.003, 0.009, 0.027, 0.081");
                    values("0.11, 0.12, 0.13, 0.14, 0.15", \
                        "0.21, 0.22, 0.23, 0.24, 0.25", \
                        "0.31, 0.32, 0.33, 0.34, 0.35", \
                        "0.41, 0.42, 0.43, 0.44, 0.45", \
                        "0.51, 0.52, 0.53, 0.54, 0.55");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16");
                    index_2("0.001, 0.003, 0.009, 0.027, 0.081");
                    values("1.11, 1.12, 1.13, 1.14, 1.15", \
                        "1.21, 1.22, 1.23, 1.24, 1.25", \
                        "1.31, 1.32, 1.33, 1.34, 1.35", \
                        "1.41, 1.42, 1.43, 1.44, 1.45", \
                        "1.51, 1.52, 1.53, 1.54, 1.55");
                }
            }
        }
    }
    cell ("sarto_case__tie") {
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
    cell ("sarto_case__no_related") {
        pin ("X") {
            direction : "output";
            timing () {
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("0.11, 0.12, 0.13, 0.14", \
                        "0.21, 0.22, 0.23, 0.24", \
                        "0.31, 0.32, 0.33, 0.34", \
                        "0.41, 0.42, 0.43, 0.44");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("1.11, 1.12, 1.13, 1.14", \
                        "1.21, 1.22, 1.23, 1.24", \
                        "1.31, 1.32, 1.33, 1.34", \
                        "1.41, 1.42, 1.43, 1.44");
                }
            }
        }
    }
    cell ("sarto_case__non_unate") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("0.11, 0.12, 0.13, 0.14", \
                        "0.21, 0.22, 0.23, 0.24", \
                        "0.31, 0.32, 0.33, 0.34", \
                        "0.41, 0.42, 0.43, 0.44");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("1.11, 1.12, 1.13, 1.14", \
                        "1.21, 1.22, 1.23, 1.24", \
                        "1.31, 1.32, 1.33, 1.34", \
                        "1.41, 1.42, 1.43, 1.44");
                }
            }
        }
    }
    cell ("sarto_case__three_slews") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x4") {
                    index_1("0.01, 0.02, 0.04");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("0.11, 0.12, 0.13, 0.14", \
                        "0.21, 0.22, 0.23, 0.24", \
                        "0.31, 0.32, 0.33, 0.34");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("1.11, 1.12, 1.13, 1.14", \
                        "1.21, 1.22, 1.23, 1.24", \
                        "1.31, 1.32, 1.33, 1.34", \
                        "1.41, 1.42, 1.43, 1.44");
                }
            }
        }
    }
    cell ("sarto_case__three_loads") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_4x3") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009");
                    values("0.11, 0.12, 0.13", \
                        "0.21, 0.22, 0.23", \
                        "0.31, 0.32, 0.33", \
                        "0.41, 0.42, 0.43");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.003, 0.009, 0.027");
                    values("1.11, 1.12, 1.13, 1.14", \
                        "1.21, 1.22, 1.23, 1.24", \
                        "1.31, 1.32, 1.33, 1.34", \
                        "1.41, 1.42, 1.43, 1.44");
                }
            }
        }
    }
}
