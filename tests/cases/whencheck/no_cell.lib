/* Hand-written library for the when check tests: a header and no cell */
library ("case_when_no_cell") {
    delay_model : "table_lookup";
    time_unit : "1ns";
}
