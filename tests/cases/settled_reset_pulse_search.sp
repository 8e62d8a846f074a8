* low pulse width of RESET_B on a settled dfrtp_1 by push-out, searched by bisection, written apart from the deck generator
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vreset reset_b 0 pwl(0 1.8 20p 1.8 186.667p 0)
vclock clk 0 1.8
vdata d 0 1.8
cload q 0 2f
xcell clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1

* Pick the stored state with nodesets on both loops, since the operating point left to itself
* holds the master low and Q at 0, and RESET_B falling would then have nothing to clear.
.nodeset v(xcell.a_543_47)=0 v(xcell.a_761_289)=1.8
.nodeset v(xcell.a_1108_47)=1.8 v(xcell.a_1283_21)=0

.control
save v(reset_b) v(q)
* x is the width of the low pulse, midpoint to midpoint
let fall0 = 20e-12
let fall1 = 186.667e-12
let middle = 103.333e-12
let half = 83.333e-12
let settle = 1.2e-9
let far = 2e-9
let lo = 166.670e-12
let hi = 1e-9
let phase = 0
let go = 1
let n = 0
let limit = 1
let dref = -1
while go and (phase lt 4)
  if phase eq 0
    let x = far
  end
  if phase eq 1
    let x = lo
  end
  if phase eq 2
    let x = hi
  end
  if phase eq 3
    let x = floor((lo + hi) / 2 * 1e15 + 0.5) / 1e15
  end

  * low pulse of width x
  let rise0 = floor((middle + x - half) * 1e15 + 0.5) / 1e15
  let rise1 = floor((middle + x + half) * 1e15 + 0.5) / 1e15
  let stop = ceil((fall1 + x + settle) * 1e12) / 1e12
  let end_at = stop - 5e-12
  * Set the edge times as vector elements, since $& in the alter line would round them to six
  * digits. Hold RESET_B with a breakpoint half a step before the end, since full steps that run
  * onto the end of the window can leave a last step of 1e-23 s and stop the transient.
  let wave = vector(12)
  let wave[0] = 0
  let wave[1] = 1.8
  let wave[2] = fall0
  let wave[3] = 1.8
  let wave[4] = fall1
  let wave[5] = 0
  let wave[6] = rise0
  let wave[7] = 0
  let wave[8] = rise1
  let wave[9] = 1.8
  let wave[10] = stop - 2.5e-12
  let wave[11] = 1.8
  alter @vreset[pwl] = wave

  * one trial
  tran 5p $&stop
  let s_delay = -1
  let s_level = -1
  let s_hold = -1
  let s_end = -1
  meas tran s_delay trig v(reset_b) val=0.9 td=20p fall=1 targ v(q) val=0.9 td=20p fall=1
  meas tran s_level when v(q)=0.18 td=20p fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
  setplot const
  let delay = tran1.s_delay
  let reached = tran1.s_level
  let peak = tran1.s_hold
  let final = tran1.s_end
  destroy all
  let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
  let ok2 = ok1 and (delay le limit)

  * judge the trial
  if phase eq 0
    if ok1
      let dref = delay
      let limit = 1.1 * delay
    else
      let go = 0
      echo "the reference pulse does not clear Q"
    end
  end
  if phase eq 1
    if ok2
      let go = 0
      echo "the narrowest pulse passes"
    end
  end
  if phase eq 2
    if ok2 eq 0
      let go = 0
      echo "the widest pulse fails"
    end
  end
  if phase eq 3
    if ok2
      let hi = x
    else
      let lo = x
    end
    let n = n + 1
  end
  if phase lt 3
    let phase = phase + 1
  end
  if (phase eq 3) and (hi - lo le 0.05e-12 * (1 + 1e-9))
    let phase = 4
  end
  if n ge 40
    let go = 0
    echo "the bisection ran out of steps"
  end
end
if go
  let value = hi * 1e12
  let reference = dref * 1e12
  print value reference
end
.endc
.end
