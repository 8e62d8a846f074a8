* one setup trial of dfrtp_1, written apart from the deck generator
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vreset reset_b 0 pwl(0 0 0.2n 0 0.2167n 1.8)
vclock clk 0 pwl(0 0 {{clock_start}} 0 {{clock_end}} 1.8)
vdata d 0 pwl(0 0 {{data_start}} 0 {{data_end}} 1.8)
cload q 0 2f
xcell clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
tran {{step}} {{stop}}
meas tran delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
meas tran final find v(q) at={{final}}
.endc
.end
