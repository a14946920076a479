/* Written for tests/test_playback.py: the side states that elt_mux2 and elt_ebufn record in
   their comments, on a 2 x 3 grid. The figures are placeholders, not measurements. */
library ("playback_states") {
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.2");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("elt_mux2") {
        pin ("A0") {
            /* rise_capacitance and fall_capacitance: charge into the pin; state rise A1=0 S=0, fall A1=1 S=0 (X free into the reference load; largest of 2) */
            capacitance : 0.0022;
            fall_capacitance : 0.0022;
            rise_capacitance : 0.0021;
            direction : "input";
        }
        pin ("A1") {
            /* rise_capacitance and fall_capacitance: charge into the pin; state rise A0=0 S=1, fall A0=0 S=1 (X free into the reference load; largest of 2) */
            capacitance : 0.0023;
            fall_capacitance : 0.0023;
            rise_capacitance : 0.0023;
            direction : "input";
        }
        pin ("S") {
            /* rise_capacitance and fall_capacitance: charge into the pin; state rise A0=0 A1=1, fall A0=1 A1=0 (X free into the reference load; largest of 2) */
            capacitance : 0.0041;
            fall_capacitance : 0.0039;
            rise_capacitance : 0.0041;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "((A0&!S)|(A1&S))";
            timing () {
                /* side states A1=1 S=0, A1=0 S=0; slowest at the reference point: cell_rise A1=1 S=0 rise, cell_fall A1=1 S=0 fall; largest receiver capacitance there: rise A1=0 S=0, fall A1=0 S=0 */
                receiver_capacitance1_fall ("del_2x3") {
                    values ( \
                        "0.001, 0.0011, 0.0012", \
                        "0.0013, 0.0014, 0.0015" \
                    );
                }
                receiver_capacitance1_rise ("del_2x3") {
                    values ( \
                        "0.002, 0.0021, 0.0022", \
                        "0.0023, 0.0024, 0.0025" \
                    );
                }
                receiver_capacitance2_fall ("del_2x3") {
                    values ( \
                        "0.003, 0.0031, 0.0032", \
                        "0.0033, 0.0034, 0.0035" \
                    );
                }
                receiver_capacitance2_rise ("del_2x3") {
                    values ( \
                        "0.004, 0.0041, 0.0042", \
                        "0.0043, 0.0044, 0.0045" \
                    );
                }
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A0=0 S=1, A0=1 S=1; slowest at the reference point: cell_rise A0=1 S=1 rise, cell_fall A0=1 S=1 fall; largest receiver capacitance there: rise A0=0 S=1, fall A0=0 S=1 */
                receiver_capacitance1_fall ("del_2x3") {
                    values ( \
                        "0.005, 0.0051, 0.0052", \
                        "0.0053, 0.0054, 0.0055" \
                    );
                }
                receiver_capacitance1_rise ("del_2x3") {
                    values ( \
                        "0.006, 0.0061, 0.0062", \
                        "0.0063, 0.0064, 0.0065" \
                    );
                }
                receiver_capacitance2_fall ("del_2x3") {
                    values ( \
                        "0.007, 0.0071, 0.0072", \
                        "0.0073, 0.0074, 0.0075" \
                    );
                }
                receiver_capacitance2_rise ("del_2x3") {
                    values ( \
                        "0.008, 0.0081, 0.0082", \
                        "0.0083, 0.0084, 0.0085" \
                    );
                }
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A0=0 A1=1; slowest at the reference point: cell_rise A0=0 A1=1 rise, cell_fall A0=0 A1=1 fall; largest receiver capacitance there: rise A0=0 A1=1, fall A0=0 A1=1 */
                receiver_capacitance1_fall ("del_2x3") {
                    values ( \
                        "0.009, 0.0091, 0.0092", \
                        "0.0093, 0.0094, 0.0095" \
                    );
                }
                receiver_capacitance1_rise ("del_2x3") {
                    values ( \
                        "0.01, 0.0101, 0.0102", \
                        "0.0103, 0.0104, 0.0105" \
                    );
                }
                receiver_capacitance2_fall ("del_2x3") {
                    values ( \
                        "0.011, 0.0111, 0.0112", \
                        "0.0113, 0.0114, 0.0115" \
                    );
                }
                receiver_capacitance2_rise ("del_2x3") {
                    values ( \
                        "0.012, 0.0121, 0.0122", \
                        "0.0123, 0.0124, 0.0125" \
                    );
                }
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A0=1 A1=0; slowest at the reference point: cell_rise A0=1 A1=0 fall, cell_fall A0=1 A1=0 rise; largest receiver capacitance there: rise A0=1 A1=0, fall A0=1 A1=0 */
                receiver_capacitance1_fall ("del_2x3") {
                    values ( \
                        "0.013, 0.0131, 0.0132", \
                        "0.0133, 0.0134, 0.0135" \
                    );
                }
                receiver_capacitance1_rise ("del_2x3") {
                    values ( \
                        "0.014, 0.0141, 0.0142", \
                        "0.0143, 0.0144, 0.0145" \
                    );
                }
                receiver_capacitance2_fall ("del_2x3") {
                    values ( \
                        "0.015, 0.0151, 0.0152", \
                        "0.0153, 0.0154, 0.0155" \
                    );
                }
                receiver_capacitance2_rise ("del_2x3") {
                    values ( \
                        "0.016, 0.0161, 0.0162", \
                        "0.0163, 0.0164, 0.0165" \
                    );
                }
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("elt_ebufn") {
        pin ("A") {
            /* rise_capacitance and fall_capacitance: charge into the pin; state rise TE_B=1, fall TE_B=1 (Z free into the reference load; largest of 2) */
            capacitance : 0.0014;
            fall_capacitance : 0.0014;
            rise_capacitance : 0.0013;
            direction : "input";
        }
        pin ("TE_B") {
            /* rise_capacitance and fall_capacitance: charge into the pin; state rise A=1, fall A=0 (Z held at 1 by a DC source; largest of 2) */
            capacitance : 0.0024;
            fall_capacitance : 0.0019;
            rise_capacitance : 0.0024;
            direction : "input";
        }
        pin ("Z") {
            /* rise_capacitance and fall_capacitance: charge into the pin; state rise A=0 TE_B=1, fall A=1 TE_B=1 (Z driven with the driver off; largest of 2) */
            capacitance : 0.0038;
            fall_capacitance : 0.0038;
            rise_capacitance : 0.0035;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            /* three_state_disable arcs left out: the twin's disable tables miss the kit's */
            timing () {
                /* side states TE_B=0; slowest at the reference point: cell_rise TE_B=0 rise, cell_fall TE_B=0 fall; largest receiver capacitance there: rise TE_B=0, fall TE_B=0 */
                receiver_capacitance1_fall ("del_2x3") {
                    values ( \
                        "0.017, 0.0171, 0.0172", \
                        "0.0173, 0.0174, 0.0175" \
                    );
                }
                receiver_capacitance1_rise ("del_2x3") {
                    values ( \
                        "0.018, 0.0181, 0.0182", \
                        "0.0183, 0.0184, 0.0185" \
                    );
                }
                receiver_capacitance2_fall ("del_2x3") {
                    values ( \
                        "0.019, 0.0191, 0.0192", \
                        "0.0193, 0.0194, 0.0195" \
                    );
                }
                receiver_capacitance2_rise ("del_2x3") {
                    values ( \
                        "0.02, 0.0201, 0.0202", \
                        "0.0203, 0.0204, 0.0205" \
                    );
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* side states A=0, A=1; slowest at the reference point: cell_rise A=1 fall, cell_fall A=0 fall; largest receiver capacitance there: fall A=0 */
                receiver_capacitance1_fall ("del_2x3") {
                    values ( \
                        "0.021, 0.0211, 0.0212", \
                        "0.0213, 0.0214, 0.0215" \
                    );
                }
                receiver_capacitance2_fall ("del_2x3") {
                    values ( \
                        "0.022, 0.0221, 0.0222", \
                        "0.0223, 0.0224, 0.0225" \
                    );
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
        }
    }
}
