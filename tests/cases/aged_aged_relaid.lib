/* the library of aged_aged.lib, laid out on few lines with tabs */ library(ebbage_hd_seq__ten_year_tt_125C_1v62){technology(cmos);delay_model:table_lookup;capacitive_load_unit(1,pf);time_unit:"1ns";voltage_unit:"1V";
	nom_temperature:125;nom_voltage:1.62;voltage_map(VGND,0);voltage_map(VPWR,1.62)
	lu_table_template(delay_template_2x2_1){variable_1:input_net_transition;variable_2:total_output_net_capacitance;index_1("0.01,1.5");index_2("0.0005,0.17");}
	lu_table_template(pulse_template_4_1){variable_1:related_pin_transition;index_1("0.01,0.1,0.5,1.5");}lu_table_template(pulse_template_3_1){variable_1:related_pin_transition;index_1("0.01,0.5,1.5");}
	lu_table_template(constraint_template_3x3_1){variable_1:related_pin_transition;variable_2:constrained_pin_transition;index_1("0.01,0.5,1.5");index_2("0.01,0.5,1.5");}
	cell(sky130_fd_sc_hd__dfrtp_1){area:25.024;ff(IQ,IQ_N){clear:"!RESET_B";clocked_on:CLK;next_state:D;}
		pin(CLK){direction:input;clock:true;timing(){related_pin:CLK;timing_type:min_pulse_width;rise_constraint(pulse_template_4_1){values("0.2004, 0.32, 0.8333, 2.5");}}}pin(D){direction:input;}
		pin(RESET_B){direction:input;timing(){related_pin:CLK;timing_type:removal_rising;rise_constraint(constraint_template_3x3_1){values("0.3068,0.4663,0.7111","0.3947,0.6048,0.8375",\
			"0.5744,0.6410,0.9400");}}timing(){related_pin:RESET_B;timing_type:min_pulse_width;fall_constraint(pulse_template_3_1){values("0.372,0.8512,2.5");}}}
		pin(Q){direction:output;function:IQ;timing(){related_pin:CLK;timing_type:rising_edge;timing_sense:non_unate;
			cell_rise(delay_template_2x2_1){index_1("0.01, 1.5");index_2("0.0005, 0.17");values("0.36, 1.76", "0.65, 2.07");}
			cell_fall(delay_template_2x2_1){index_1("0.01, 1.5");index_2("0.0005, 0.17");values("0.42, 1.235", /* slow corner */ "0.7, 1.45");}
			rise_transition(delay_template_2x2_1){values("0.041,2.13","0.041,2.13");}}
			timing(){related_pin:RESET_B;timing_type:clear;timing_sense:positive_unate;cell_fall(delay_template_2x2_1){index_1("0.01, 1.5");index_2("0.0005, 0.17");values("0.192, 0.924", "0.7245, \
1.5525");}}}}}
