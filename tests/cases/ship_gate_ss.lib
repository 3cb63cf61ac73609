/* Obtra test case: a made-up "shipped" library at ss 100 C 1.40 V, two inverters with 2x2 tables
   of invented values, for the ship gate's unit tests (tests/unit/test_ship_gate.cc). */
library ("obtra_case__ss_100C_1v40") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.40;
    voltage_map("VPWR", 1.40);
    voltage_map("VGND", 0.0);
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("obtra_case__inv_a") {
        area : 3.75;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.05"); values("0.03, 0.40", "0.10, 0.55"); }
                rise_transition ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.05"); values("0.02, 0.60", "0.12, 0.66"); }
                cell_fall ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.05"); values("0.02, 0.25", "0.08, 0.36"); }
                fall_transition ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.05"); values("0.015, 0.35", "0.09, 0.41"); }
            }
        }
    }
    cell ("obtra_case__inv_b") {
        area : 5.0;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; capacitance : 0.004; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.1"); values("0.025, 0.30", "0.09, 0.42"); }
                rise_transition ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.1"); values("0.018, 0.45", "0.10, 0.50"); }
                cell_fall ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.1"); values("0.018, 0.20", "0.07, 0.29"); }
                fall_transition ("del_1_2_2") { index_1("0.01, 0.5"); index_2("0.001, 0.1"); values("0.012, 0.28", "0.08, 0.33"); }
            }
        }
    }
}
