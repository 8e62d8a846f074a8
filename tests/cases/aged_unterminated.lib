library ("ebbage_hd_seq__ten_year_tt_125C_1v62") {
    /* Tables of the aged report test, two slews by two loads, each value given by hand. */
    technology ("cmos");
    delay_model : table_lookup;
    capacitive_load_unit (1.0000000000, "pf");
    time_unit : "1ns";
    voltage_unit : "1V";
    nom_temperature : 125.0000000000;
    nom_voltage : 1.6200000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPWR", 1.6200000000);
    lu_table_template ("delay_template_2x2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 1.5000000000");
        index_2 ("0.0005000000, 0.1700000000");
    }
    lu_table_template ("pulse_template_4_1") {
        variable_1 : "related_pin_transition";
        index_1 ("0.0100000000, 0.1000000000, 0.5000000000, 1.5000000000");
    }
    lu_table_template ("pulse_template_3_1") {
        variable_1 : "related_pin_transition";
        index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
    }
    lu_table_template ("constraint_template_3x3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
        index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0240000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template_4_1") {
                    index_1 ("0.0100000000, 0.1000000000, 0.5000000000, 1.5000000000");
                    values ("0.2004000000, 0.3200000000, 0.8333000000, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_template_3x3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3068000000, 0.4663000000, 0.7111000000", \
                        "0.3947000000, 0.6048000000, 0.8375000000", \
                        "0.5744000000, 0.6410000000, 0.9400000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_template_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3720000000, 0.8512000000, 2.5000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template_2x2_1") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1700000000");
                    values ("0.3600000000, 1.7600000000", \
                        "0.6500000000, 2.0700000000");
                }
                cell_fall ("delay_template_2x2_1") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1700000000");
                    values ("0.4200000000, 1.2350000000", \
                        "0.7000000000, 1.4500000000");
                }
                rise_transition ("delay_template_2x2_1") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1700000000");
                    values ("0.0410000000, 2.1300000000", \
                        "0.0410000000, 2.1300000000");
                }
            }
            timing () {
                related_pin : "RESET_B;
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_template_2x2_1") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1700000000");
                    values ("0.1920000000, 0.9240000000", \
                        "0.7245000000, 1.5525000000");
                }
            }
        }
    }
}
