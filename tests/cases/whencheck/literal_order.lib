/* Hand-written library for the when check tests: every when with its literals in another order */
library ("case_when_literal_order") {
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
                when : "!S&!A1";
            }
            timing () {
                related_pin : "A0";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!S & A1";
            }
            timing () {
                related_pin : "A1";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "S&!A0";
            }
            timing () {
                related_pin : "A1";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "S A0";
            }
            timing () {
                related_pin : "S";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "A1*!A0";
            }
            timing () {
                related_pin : "S";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "A1'&A0";
            }
        }
    }

    cell ("sky130_fd_sc_hd__a2bb2o_1") {
        pin ("A1_N") {
            direction : "input";
        }
        pin ("A2_N") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("B2") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(B1&B2) | (!A1_N&!A2_N)";
            timing () {
                related_pin : "A1_N";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!B2&!B1&!A2_N";
            }
            timing () {
                related_pin : "A1_N";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "B2&!A2_N&!B1";
            }
            timing () {
                related_pin : "A1_N";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!B2&B1&!A2_N";
            }
            timing () {
                related_pin : "A2_N";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!B1&!A1_N&!B2";
            }
            timing () {
                related_pin : "A2_N";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "!A1_N&B2&!B1";
            }
            timing () {
                related_pin : "A2_N";
                timing_type : combinational;
                timing_sense : negative_unate;
                when : "B1&!B2&!A1_N";
            }
            timing () {
                related_pin : "B1";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "B2&A2_N&!A1_N";
            }
            timing () {
                related_pin : "B1";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "A1_N&B2&!A2_N";
            }
            timing () {
                related_pin : "B1";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "B2&A1_N&A2_N";
            }
            timing () {
                related_pin : "B2";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "B1&A2_N&!A1_N";
            }
            timing () {
                related_pin : "B2";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "!A2_N&B1&A1_N";
            }
            timing () {
                related_pin : "B2";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "A2_N&B1&A1_N";
            }
        }
    }
}
