* recovery of dfrtp_1 by push-out, searched by bisection, written apart from the deck generator
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vreset reset_b 0 pwl(0 0 1n 0 1.1n 1.8)
vclock clk 0 pwl(0 0 {{clock_start}} 0 {{clock_end}} 1.8)
vdata d 0 1.8
cload q 0 2f
xcell clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

.control
* x is the release of RESET_B before the clock, midpoint to midpoint
let clock = {{clock}}
let half = {{reset_ramp}} / 2
let x = {{far}}
let lo = {{fail_end}}
let hi = {{far}}
let td = clock - 0.2e-9
let n = 0
let limit = 1
let dref = -1
while n lt 40
  let start = clock - x - half
  let finish = clock - x + half
  let start = floor(start * 1e15 + 0.5) / 1e15
  let finish = floor(finish * 1e15 + 0.5) / 1e15
  let wave = vector(8)
  let wave[0] = 0
  let wave[1] = 0
  let wave[2] = start
  let wave[3] = 0
  let wave[4] = finish
  let wave[5] = 1.8
  let wave[6] = {{stop}}
  let wave[7] = 1.8
  alter @vreset[pwl] = wave
  tran {{step}} {{stop}}
  let s_delay = -1
  let s_final = -1
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td rise=1
  meas tran s_final find v(q) at={{final}}
  setplot const
  let delay = tran1.s_delay
  let final = tran1.s_final
  destroy all
  if n eq 0
    let dref = delay
    let limit = 1.1 * delay
  else
    if (delay gt 0) and (delay le limit) and (final gt 1.62)
      let hi = x
    else
      let lo = x
    end
  end
  let n = n + 1
  if hi - lo le 0.05e-12
    let n = 40
  end
  let x = floor((lo + hi) / 2 * 1e15 + 0.5) / 1e15
end
let value = hi * 1e12
let reference = dref * 1e12
print value reference
.endc
.end
