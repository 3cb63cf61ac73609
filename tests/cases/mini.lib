/* Obtra test case: a two-cell Liberty written by hand to exercise the reader. */
library ("mini") {
    time_unit : "1ns";
    voltage_unit : "1mV";
    capacitive_load_unit(1.0000000000, "pf");
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("mini__inv_1") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.02, 0.05", \
                        "0.04, 0.08");
                }
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("mini__a21oi_1") {
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A1&!B1) | (!A2&!B1)";
            timing () { related_pin : "A1"; cell_rise ("del_1_2_2") { values("1, 2", "3, 4"); } }
            timing () { related_pin : "B1"; cell_rise ("del_1_2_2") { values("1, 2", "3, 4"); } }
        }
    }
}
