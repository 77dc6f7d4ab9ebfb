/* Hand-written library for the when check tests: cut off inside a timing group */
library ("case_when_garbled") {
    delay_model : "table_lookup";

    cell ("sky130_fd_sc_hd__clkinv_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_
