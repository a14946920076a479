/* disable_kit_no_rise: a made kit Liberty of one three-state cell's disable tables, written for the disable check's tests */
library ("disable_kit_no_rise") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("tmpl_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.002, 0.05");
    }
    cell ("made_ebufn") {
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("tmpl_3x2") {
                    values ( \
                        "0.0300, 0.0310", \
                        "0.0250, 0.0260", \
                        "-0.0580, -0.0590" \
                    );
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
