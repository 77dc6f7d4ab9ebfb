/* Hand-written library for the when check tests: an unclosed three_state on ebufn_4 and a three_state of einvp_1 that is not unate */
library ("case_when_three_state_unreadable") {
    delay_model : "table_lookup";
    time_unit : "1ns";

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
            three_state : "(TE_B";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "!TE_B";
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_enable;
                timing_sense : negative_unate;
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                timing_sense : positive_unate;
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
            three_state : "(TE^A)";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "TE";
            }
            timing () {
                related_pin : "TE";
                timing_type : three_state_enable;
                timing_sense : positive_unate;
            }
            timing () {
                related_pin : "TE";
                timing_type : three_state_disable;
                timing_sense : negative_unate;
            }
        }
    }
}
