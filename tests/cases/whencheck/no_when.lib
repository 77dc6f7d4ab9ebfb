/* Hand-written library for the when check tests: one arc of A1 without a when */
library ("case_when_no_when") {
    delay_model : "table_lookup";
    time_unit : "1ns";

    cell ("sky130_fd_sc_hd__mux2i_2") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!A1&!S";
            }
            timing () {
                related_pin : "A0";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "A1&!S";
            }
            timing () {
                related_pin : "A1";
                timing_type : combinational;
                timing_sense : negative_unate;
            }
            timing () {
                related_pin : "A1";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "A0&S";
            }
            timing () {
                related_pin : "S";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!A0&A1";
            }
            timing () {
                related_pin : "S";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "A0&!A1";
            }
        }
    }
}
