library ("mini_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("mini_buf") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
        }
    }
    cell ("mini_dff") {
        area : 12.5000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.2000000000, 0.3000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.3000000000, 0.4000000000", \
                        "0.3100000000, 0.4100000000", \
                        "0.3200000000, 0.4200000000");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.3000000000, 0.4000000000", \
                        "0.3100000000, 0.4100000000", \
                        "0.3200000000, 0.4200000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
