/* Written for the study's tests: a kit whose pin A of sky130_fd_sc_hd__inv_1 has no capacitance at all.
   The hand figures of tests/test_study.py are taken from the numbers below. */
library ("study_kit_case") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("study_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.02");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("study_2x2") {
                    values ("0.001, 0.100", "0.050, 0.100");
                }
                cell_rise ("study_2x2") {
                    values ("0.025, 0.150", "0.070, 0.250");
                }
                fall_transition ("study_2x2") {
                    values ("0.015, 0.120", "0.090, 0.180");
                }
                receiver_capacitance1_fall ("study_2x2") {
                    values ("0.0026, 0.0027", "0.0028, 0.0029");
                }
                receiver_capacitance1_rise ("study_2x2") {
                    values ("0.0031, 0.0032", "0.0033, 0.0034");
                }
                related_pin : "A";
                rise_transition ("study_2x2") {
                    values ("0.025, 0.210", "0.095, 0.250");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
