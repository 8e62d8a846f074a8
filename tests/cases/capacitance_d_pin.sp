* charge of D of dfrtp_1 on a rising and then a falling ramp of 0.1 ns slew, written apart from the deck generator
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vclock clk 0 0
vreset reset_b 0 1.8
vdata d 0 pwl(0 0 20p 0 186.667p 1.8 386.667p 1.8 553.333p 0)
cload q 0 2f
xcell clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
tran 5p 1.553333n
* Each window ends 100 ps after its ramp, where the capacitance deck's window ends, since D draws
* current for about 500 ps after a falling ramp while the master switches. Each starts in the quiet
* stretch before its ramp, since meas integ from just before a ramp reads 0.25 % high.
meas tran rise_charge integ i(vdata) from=0 to=286.667p
meas tran fall_charge integ i(vdata) from=370p to=653.333p
let rise = abs(rise_charge) / 1.8
let fall = abs(fall_charge) / 1.8
print rise fall
.endc
.end
