/* ----------------------------------------------------------------------------
 * garbled.lib  Broken tables, for the kit study
 * ---------------------------------------------------------------------------- */
library (nokit_garbled) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf) ;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.2") ;
        index_2 ("0.005, 0.02") ;
    }
    cell (nokit_short_row_1) {
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                cell_rise (delay_2x2) {
                    values ("0.1, 0.2", "0.3") ;
                }
                rise_transition (delay_2x2) {
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
    cell (nokit_no_template_1) {
        pin (A) {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                cell_rise (delay_9x9) {
                    index_1 ("0.05, 0.2") ;
                    index_2 ("0.005, 0.02") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
    cell (nokit_bad_number_1) {
        pin (A) {
            direction : input ;
            capacitance : 0.0o2 ;
        }
    }
}
