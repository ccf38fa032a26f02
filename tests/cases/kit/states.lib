/* ----------------------------------------------------------------------------
 * states.lib  Two side states in both orders, for the kit study
 * ---------------------------------------------------------------------------- */
library (nokit_states) {
    time_unit : "1ns" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.2") ;
        index_2 ("0.005, 0.02") ;
    }
    lu_table_template (constraint_2x2) {
        variable_1 : constrained_pin_transition ;
        variable_2 : related_pin_transition ;
        index_1 ("0.05, 0.2") ;
        index_2 ("0.05, 0.2") ;
    }
    power_lut_template (energy_2x2) {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.2") ;
        index_2 ("0.005, 0.02") ;
    }
    power_lut_template (energy_2) {
        variable_1 : input_transition_time ;
        index_1 ("0.05, 0.2") ;
    }
    cell (nokit_slow_first_1) {
        leakage_power () {
            value : 1.0 ;
            when : "A" ;
        }
        leakage_power () {
            value : 3.0 ;
            when : "!A" ;
        }
        cell_leakage_power : 9.0 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
            internal_power () {
                rise_power (energy_2) {
                    values ("0.001, 0.001") ;
                }
                fall_power (energy_2) {
                    values ("0.002, 0.002") ;
                }
            }
            timing () {
                related_pin : "CK" ;
                timing_type : setup_rising ;
                when : "B" ;
                rise_constraint (constraint_2x2) {
                    values ("0.05, 0.05", "0.05, 0.05") ;
                }
                fall_constraint (constraint_2x2) {
                    values ("0.07, 0.07", "0.07, 0.07") ;
                }
            }
            timing () {
                related_pin : "CK" ;
                timing_type : setup_rising ;
                when : "!B" ;
                rise_constraint (constraint_2x2) {
                    values ("0.09, 0.09", "0.09, 0.09") ;
                }
                fall_constraint (constraint_2x2) {
                    values ("0.04, 0.04", "0.04, 0.04") ;
                }
            }
        }
        pin (B) {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin (CK) {
            direction : input ;
            capacitance : 0.003 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            internal_power () {
                related_pin : "A" ;
                when : "CK" ;
                rise_power (energy_2x2) {
                    values ("0.004, 0.004", "0.004, 0.004") ;
                }
                fall_power (energy_2x2) {
                    values ("0.001, 0.001", "0.001, 0.001") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                when : "!CK" ;
                rise_power (energy_2x2) {
                    values ("0.002, 0.002", "0.002, 0.002") ;
                }
                fall_power (energy_2x2) {
                    values ("0.003, 0.003", "0.003, 0.003") ;
                }
            }
            timing () {
                related_pin : "A" ;
                when : "CK" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x2) {
                    values ("0.2, 0.2", "0.2, 0.2") ;
                }
                cell_fall (delay_2x2) {
                    values ("0.1, 0.1", "0.1, 0.1") ;
                }
                rise_transition (delay_2x2) {
                    values ("0.05, 0.05", "0.05, 0.05") ;
                }
                fall_transition (delay_2x2) {
                    values ("0.06, 0.06", "0.06, 0.06") ;
                }
            }
            timing () {
                related_pin : "A" ;
                when : "!CK" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x2) {
                    values ("0.15, 0.15", "0.15, 0.15") ;
                }
                cell_fall (delay_2x2) {
                    values ("0.3, 0.3", "0.3, 0.3") ;
                }
                rise_transition (delay_2x2) {
                    values ("0.07, 0.07", "0.07, 0.07") ;
                }
                fall_transition (delay_2x2) {
                    values ("0.08, 0.08", "0.08, 0.08") ;
                }
            }
        }
    }
    cell (nokit_slow_second_1) {
        leakage_power () {
            value : 3.0 ;
            when : "!A" ;
        }
        leakage_power () {
            value : 1.0 ;
            when : "A" ;
        }
        cell_leakage_power : 9.0 ;
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
            internal_power () {
                rise_power (energy_2) {
                    values ("0.001, 0.001") ;
                }
                fall_power (energy_2) {
                    values ("0.002, 0.002") ;
                }
            }
            timing () {
                related_pin : "CK" ;
                timing_type : setup_rising ;
                when : "!B" ;
                rise_constraint (constraint_2x2) {
                    values ("0.09, 0.09", "0.09, 0.09") ;
                }
                fall_constraint (constraint_2x2) {
                    values ("0.04, 0.04", "0.04, 0.04") ;
                }
            }
            timing () {
                related_pin : "CK" ;
                timing_type : setup_rising ;
                when : "B" ;
                rise_constraint (constraint_2x2) {
                    values ("0.05, 0.05", "0.05, 0.05") ;
                }
                fall_constraint (constraint_2x2) {
                    values ("0.07, 0.07", "0.07, 0.07") ;
                }
            }
        }
        pin (B) {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin (CK) {
            direction : input ;
            capacitance : 0.003 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            internal_power () {
                related_pin : "A" ;
                when : "!CK" ;
                rise_power (energy_2x2) {
                    values ("0.002, 0.002", "0.002, 0.002") ;
                }
                fall_power (energy_2x2) {
                    values ("0.003, 0.003", "0.003, 0.003") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                when : "CK" ;
                rise_power (energy_2x2) {
                    values ("0.004, 0.004", "0.004, 0.004") ;
                }
                fall_power (energy_2x2) {
                    values ("0.001, 0.001", "0.001, 0.001") ;
                }
            }
            timing () {
                related_pin : "A" ;
                when : "!CK" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x2) {
                    values ("0.15, 0.15", "0.15, 0.15") ;
                }
                cell_fall (delay_2x2) {
                    values ("0.3, 0.3", "0.3, 0.3") ;
                }
                rise_transition (delay_2x2) {
                    values ("0.07, 0.07", "0.07, 0.07") ;
                }
                fall_transition (delay_2x2) {
                    values ("0.08, 0.08", "0.08, 0.08") ;
                }
            }
            timing () {
                related_pin : "A" ;
                when : "CK" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x2) {
                    values ("0.2, 0.2", "0.2, 0.2") ;
                }
                cell_fall (delay_2x2) {
                    values ("0.1, 0.1", "0.1, 0.1") ;
                }
                rise_transition (delay_2x2) {
                    values ("0.05, 0.05", "0.05, 0.05") ;
                }
                fall_transition (delay_2x2) {
                    values ("0.06, 0.06", "0.06, 0.06") ;
                }
            }
        }
    }
}
