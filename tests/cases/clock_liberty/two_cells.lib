/* Made-up two-cell library for the clock_liberty tests; its numbers describe no real process */
library ("demo_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1100000000");
        index_2("0.0010000000, 0.0110000000");
    }
    cell ("demo__inv") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            fall_capacitance : 0.0019000000;
            rise_capacitance : 0.0021000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.8000000000");
                }
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1200000000, 0.2200000000", \
                        "0.2200000000, 0.3200000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0200000000, 0.0400000000", \
                        "0.0300000000, 0.0500000000");
                }
                related_pin : "A";
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("demo__buf") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            /* Indices come from the template here */
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("del_2_2") {
                    values("0.2000000000, 0.3000000000", "0.4000000000, 0.5000000000");
                }
                cell_rise ("del_2_2") {
                    values("0.2500000000, 0.3500000000", "0.4500000000, 0.5500000000");
                }
                fall_transition ("del_2_2") {
                    values("0.0200000000, 0.0400000000", "0.0300000000, 0.0500000000");
                }
                rise_transition ("del_2_2") {
                    values("0.0250000000, 0.0450000000", "0.0350000000, 0.0550000000");
                }
            }
        }
    }
}
