/* Hand-written library for the when check tests: an extra arc of A0 in state A1&S, where Y stays low */
library ("case_when_not_sensitising") {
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
                when : "!A0&S";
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
            timing () {
                related_pin : "A0";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "A1&S";
            }
        }
    }
}
