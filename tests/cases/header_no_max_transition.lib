/* Made-up test header for obringdelay.conditions: not from any shipped kit. */
library ("casehdr_no_max_transition") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 0.0833333333, 0.1666666667", \
            "0.0000000000, 0.4166666667, 0.8333333333", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("FAKECELL") {
        this group is never parsed %% (((
