/* Hand-written library for the when check tests: ebufn_4 and einvp_1 with every arc and all four tables on each, the disable transitions slow as a pull resistor's */
library ("case_when_three_state_complete") {
    delay_model : "table_lookup";
    time_unit : "1ns";

    lu_table_template ("del_1_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "!TE_B";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.12, 0.61", "0.18, 0.70");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.05, 0.72", "0.09, 0.74");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.10, 0.42", "0.16, 0.51");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.04, 0.45", "0.08, 0.47");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_enable;
                timing_sense : negative_unate;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.12, 0.61", "0.18, 0.70");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.05, 0.72", "0.09, 0.74");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.10, 0.42", "0.16, 0.51");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.04, 0.45", "0.08, 0.47");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                timing_sense : positive_unate;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.12, 0.61", "0.18, 0.70");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.21, 2.63", "0.22, 2.64");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.10, 0.42", "0.16, 0.51");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.20, 2.61", "0.21, 2.62");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__einvp_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "TE";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.12, 0.61", "0.18, 0.70");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.05, 0.72", "0.09, 0.74");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.10, 0.42", "0.16, 0.51");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.04, 0.45", "0.08, 0.47");
                }
            }
            timing () {
                related_pin : "TE";
                timing_type : three_state_enable;
                timing_sense : positive_unate;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.12, 0.61", "0.18, 0.70");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.05, 0.72", "0.09, 0.74");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.10, 0.42", "0.16, 0.51");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.04, 0.45", "0.08, 0.47");
                }
            }
            timing () {
                related_pin : "TE";
                timing_type : three_state_disable;
                timing_sense : negative_unate;
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.12, 0.61", "0.18, 0.70");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.21, 2.63", "0.22, 2.64");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.10, 0.42", "0.16, 0.51");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.13");
                    values ("0.20, 2.61", "0.21, 2.62");
                }
            }
        }
    }
}
