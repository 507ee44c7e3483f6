/* dfbbp_1's ff group and pin functions as aft-clock writes them, for the dominance tests */
library ("dominance_sample") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hd__dfbbp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
            preset : "!SET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
        }
        pin ("RESET_B") {
            direction : input;
        }
        pin ("SET_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
        pin ("Q_N") {
            direction : output;
            function : "IQ_N";
        }
    }
}
