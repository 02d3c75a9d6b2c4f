/* Test header: 30/70 % slew thresholds and a slew derate of 0.5 */
library ("bistable_test_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_operating_conditions : "test_025C_1v80";
    operating_conditions ("test_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_rise : 70.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
}
