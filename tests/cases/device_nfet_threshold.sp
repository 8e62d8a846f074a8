* nfet_01v8 at W 0.42, L 0.15, 25 C and Vds 0.05 V, swept apart from the device check
.lib "{{models}}" tt
.temp 25

vgs g 0 0
vds d 0 0.05
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
dc vgs 0 1.8 1m
* 100 nA * W/L = 100e-9 * 0.42 / 0.15 = 280 nA, drawn out of vds
meas dc vt when i(vds)=-2.8e-7
.endc
.end
