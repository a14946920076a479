/* two_transition_groups: a made kit Liberty of one cell whose pin A has two timing groups, written for the
   tests of the first step's expected edge (char.Bench.expected_edge). Group 1 is the lower at the smallest
   slew and load, group 2 at the largest; the disable group is lower than both and must be left out. */
library ("two_transition_groups") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("tmpl_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("made_twin") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                rise_transition ("tmpl_2x3") {
                    values ( \
                        "0.020, 0.060, 0.500", \
                        "0.100, 0.140, 0.520" \
                    );
                }
                fall_transition ("tmpl_2x3") {
                    values ( \
                        "0.030, 0.070, 0.600", \
                        "0.110, 0.150, 0.620" \
                    );
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
            timing () {
                rise_transition ("tmpl_2x3") {
                    values ( \
                        "0.040, 0.050, 0.400", \
                        "0.080, 0.120, 0.300" \
                    );
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                rise_transition ("tmpl_2x3") {
                    values ( \
                        "0.001, 0.001, 0.001", \
                        "0.001, 0.001, 0.001" \
                    );
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
