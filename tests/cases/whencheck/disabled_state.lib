/* Hand-written library for the when check tests: a data arc of ebufn_4 written with the driver off */
library ("case_when_disabled_state") {
    delay_model : "table_lookup";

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
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "TE_B";
            }
        }
    }
}
