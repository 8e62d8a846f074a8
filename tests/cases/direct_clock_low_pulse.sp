* low pulse width of CLK on dfrtp_1: a reference and two trials, written apart from the deck generator
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vclock clk 0 pwl(0 1.8 1 1.8)
vreset reset_b 0 pwl(0 0 2e-11 0 3.6667e-11 1.8)
vdata d 0 pwl(0 0 2.36667e-10 0 2.53333e-10 1.8)
cload q 0 2f
xcell clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

* From CLK high, RESET_B rises, D rises 0.2 ns later, and CLK falls 0.2 ns after that, each in
* 16.667 ps. The trial's rising CLK edge follows, and Q rises from it.
.control
save v(clk) v(q)

* reference
alter @vclock[pwl] = [ 0 1.8 4.53333e-10 1.8 4.7e-10 0 {{reference_rise}} ]
tran 5p {{reference_stop}}
let reference_delay = -1
let reference_reached = -1
let reference_dip = -1
let reference_final = -1
meas tran reference_delay trig v(clk) val=0.9 td={{reference_td}} rise=1 targ v(q) val=0.9 td={{reference_td}} rise=1
meas tran reference_reached when v(q)=1.62 td={{reference_td}} rise=1
if reference_reached gt 0
  meas tran reference_dip min v(q) from=$&reference_reached to={{reference_stop}}
end
meas tran reference_final find v(q) at={{reference_end}}
print reference_delay reference_reached reference_dip reference_final

* at the value
alter @vclock[pwl] = [ 0 1.8 4.53333e-10 1.8 4.7e-10 0 {{value_rise}} ]
tran 5p {{value_stop}}
let value_delay = -1
let value_reached = -1
let value_dip = -1
let value_final = -1
meas tran value_delay trig v(clk) val=0.9 td={{value_td}} rise=1 targ v(q) val=0.9 td={{value_td}} rise=1
meas tran value_reached when v(q)=1.62 td={{value_td}} rise=1
if value_reached gt 0
  meas tran value_dip min v(q) from=$&value_reached to={{value_stop}}
end
meas tran value_final find v(q) at={{value_end}}
print value_delay value_reached value_dip value_final

* short of the value
alter @vclock[pwl] = [ 0 1.8 4.53333e-10 1.8 4.7e-10 0 {{short_rise}} ]
tran 5p {{short_stop}}
let short_delay = -1
let short_reached = -1
let short_dip = -1
let short_final = -1
meas tran short_delay trig v(clk) val=0.9 td={{short_td}} rise=1 targ v(q) val=0.9 td={{short_td}} rise=1
meas tran short_reached when v(q)=1.62 td={{short_td}} rise=1
if short_reached gt 0
  meas tran short_dip min v(q) from=$&short_reached to={{short_stop}}
end
meas tran short_final find v(q) at={{short_end}}
print short_delay short_reached short_dip short_final
.endc
.end
