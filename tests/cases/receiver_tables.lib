library ("receiver_tables") {
    cell ("two_arcs") {
        pin ("Y") {
            direction : "output";
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( \
                        "0.001, 0.002", \
                        "0.003, 0.004" \
                    );
                }
                related_pin : "A";
            }
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( \
                        "0.005, 0.006", \
                        "0.007, 0.008" \
                    );
                }
                related_pin : "B";
            }
        }
    }
    cell ("garbled") {
        pin ("Y") {
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( \
                        "0.001, zero", \
                        "0.003, 0.004" \
                    );
                }
                related_pin : "A";
            }
        }
    }
    cell ("twice") {
        pin ("Y") {
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( "0.001" );
                }
                related_pin : "A";
            }
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( "0.002" );
                }
                related_pin : "A";
            }
        }
    }
    cell ("two_senses") {
        pin ("X") {
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( "0.011" );
                }
                related_pin : "S";
                timing_sense : "positive_unate";
            }
            timing () {
                receiver_capacitance1_rise ("tmpl") {
                    values ( "0.012" );
                }
                related_pin : "S";
                timing_sense : "negative_unate";
            }
        }
    }
}
