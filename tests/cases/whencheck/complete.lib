/* Hand-written library for the when check tests: every sensitising state present */
library ("case_when_complete") {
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
        }
    }

    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
            }
        }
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

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
            }
        }
    }
}
