library ("playback_tables") {
    capacitive_load_unit (1, "pf");
    lu_table_template ("tmpl_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("two_in") {
        pin ("A") {
            capacitance : 0.0021;
            fall_capacitance : 0.0019;
            rise_capacitance : 0.0021;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0032;
            fall_capacitance : 0.0032;
            rise_capacitance : 0.0030;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                receiver_capacitance1_rise ("tmpl_3x3") {
                    values ( \
                        "0.0011, 0.0012, 0.0014", \
                        "0.0013, 0.0017, 0.0018", \
                        "0.0016, 0.0015, 0.0023" \
                    );
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
