library ("flop_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("case_flop") {
        area : 10.0;
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.04");
                    index_2 ("0.001, 0.004");
                    values ("0.200, 0.230", "0.260, 0.290");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.04");
                    index_2 ("0.001, 0.004");
                    values ("0.030, 0.060", "0.030, 0.060");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.04");
                    index_2 ("0.001, 0.004");
                    values ("0.180, 0.200", "0.240, 0.260");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.04");
                    index_2 ("0.001, 0.004");
                    values ("0.020, 0.040", "0.020, 0.040");
                }
            }
        }
    }
}
