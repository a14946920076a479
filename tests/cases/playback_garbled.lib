library ("playback_garbled") {
    capacitive_load_unit (1, "pf");
    lu_table_template ("tmpl_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.2");
        index_2 ("0.001, 0.1");
    }
    cell ("garbled") {
        pin ("A") {
            capacitance : 0.0021;
            fall_capacitance : 0.0019;
            rise_capacitance : 0.00z21;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                receiver_capacitance1_rise ("tmpl_2x2") {
                    values ( \
                        "0.0011, 0.0012", \
                        "0.0013, O.0017" \
                    );
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("not_finite") {
        pin ("A") {
            capacitance : nan;
            fall_capacitance : 0.0019;
            rise_capacitance : inf;
            direction : "input";
        }
    }
}
