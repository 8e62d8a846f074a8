library ("ebbage_hd_seq__tt_025C_1v80") {
    /* Left out: the constraint tables of sky130_fd_sc_hd__dfrtp_1, by the kit-median rule. */
    /* Tables of the aged report test, two slews by two loads, each value given by hand. */
    technology ("cmos");
    delay_model : table_lookup;
    capacitive_load_unit (1.0000000000, "pf");
    time_unit : "1ns";
    voltage_unit : "1V";
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPWR", 1.8000000000);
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
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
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
                    values ("0.3000000000, 1.6000000000", \
                        "0.5000000000, 1.8000000000");
                }
                cell_fall ("delay_template_2x2_1") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1700000000");
                    values ("0.3500000000, 0.9500000000", \
                        "0.5600000000, 1.1600000000");
                }
                rise_transition ("delay_template_2x2_1") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.1700000000");
                    values ("0.0330000000, 1.8500000000", \
                        "0.0330000000, 1.8500000000");
                }
            }
        }
    }
}
