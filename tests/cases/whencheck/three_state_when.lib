/* Hand-written library for the when check tests: the enable arc of ebufn_4 written with a when */
library ("case_when_three_state_when") {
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
            three_state : "(TE_B)";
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
                when : "A";
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                timing_sense : positive_unate;
            }
        }
    }
}
