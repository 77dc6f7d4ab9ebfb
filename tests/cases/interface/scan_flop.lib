/* Hand-written scan flip-flop for the test_cell reader tests */
library ("scan_tt") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0, "ff");
    default_max_transition : 900.0;
    default_fanout_load : 2.0;
    default_operating_conditions : "typ";
    operating_conditions ("typ") {
        voltage : 1.2;
        process : 1.0;
        temperature : 40.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("grid_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    voltage_map("VDD", 1.2);
    voltage_map("VSS", 0.0);
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    nom_process : 1.0;
    nom_temperature : 40.0;
    nom_voltage : 1.2;
    output_threshold_pct_fall : 45.0;
    output_threshold_pct_rise : 55.0;
    revision : 2.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_upper_threshold_pct_rise : 90.0;

    cell ("scan_dff") {
        area : 20.0;
        ff ("IQ","IQN") {
            clear : "!RN";
            clocked_on : "CK";
            next_state : "(D&!SE) | (SI&SE)";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pin ("CK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        pin ("RN") {
            direction : "input";
        }
        pin ("SE") {
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("SI") {
            direction : "input";
            nextstate_type : "scan_in";
        }
        test_cell () {
            ff ("IQ","IQN") {
                clear : "!RN";
                clocked_on : "CK";
                next_state : "D";
            }
            pin ("CK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("RN") {
                direction : "input";
            }
            pin ("SE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("SI") {
                direction : "input";
                signal_type : "test_scan_in";
            }
        }
    }
}
