* one removal trial of dfrtp_1, written apart from the deck generator
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vdata d vpwr 0
vclock clk 0 pwl(0 0 {{clock_start}} 0 {{clock_end}} 1.8)
vreset reset_b 0 pwl(0 0 {{reset_start}} 0 {{reset_end}} 1.8)
cload q 0 2f
xcell clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
tran 1p {{stop}}
meas tran peak max v(q) from={{clock_start}} to={{stop}}
.endc
.end
