/* Header for the kit reader tests. The comment spans two lines,
   and the values are made up. */
library ("ebbage_reader_case") {
    technology ("cmos") ;
    define(sim_note, library, string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf")
    input_threshold_pct_rise : 45;
    input_threshold_pct_fall : 55;
    output_threshold_pct_rise : 40;
    output_threshold_pct_fall : 60;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 15;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 85;
    slew_derate_from_library : 0.5;
    nom_process : 1.5;
    nom_temperature : 85;
    nom_voltage : 1.55;
    operating_conditions ("case_slow") {
        process : 3;
        temperature : 105;
        voltage : 1.35;
    }
    operating_conditions ("case_85C_1v55") {
        process : 1.5;
        temperature : 85;
        voltage : 1.55;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : case_85C_1v55;
    wire_load ("Tiny") {
        capacitance : 0.5;
        fanout_length (1, 2.5);
    }
    lu_table_template ("nested") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2");
    }
    normalized_driver_waveform ("ramp_case") {
        index_1("0.1, 0.2");
        index_2("0, 1");
        values("0, 0.1", \
               "0, 0.2");
    }
    voltage_map (VDD, 1.55);
    voltage_map ("VSS", 0);
    cell ("case_cell") {
        area : 1;
        reading stops before this line, which would not parse
    }
}
