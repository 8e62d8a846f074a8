* trial {{key}}#{{tag}}: {{out}} {{out_edge}} from {{in}} {{in_edge}}, with {{constrained}} at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -({{sign}}) * x + {{overhang}} - {{room_before}}
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = {{sign}} * x + {{overhang}} - {{room_after}}
let shift_after = (shift_after + abs(shift_after)) / 2
let te = {{related_time}} + shift_before + {{sign}} * x
let te0 = te - {{half_ramp}}
let te1 = te + {{half_ramp}}
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil(({{stop}} + shift_before + shift_after) * 1e12) / 1e12
{{sources}}
let end_at = stop - {{step}}
let td = {{td}}
echo "ebb begin {{key}}#{{tag}}"
delete all
save v({{in}}) v({{out}}){{saves}}
tran {{step}} $&stop
{{pick_test}}
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v({{in}}) val={{half_vdd}} td=$&td {{in_edge}}=1 targ v({{out}}) val={{half_vdd}} td=$&td {{out_edge}}=1
  meas tran s_level when v({{out}})={{level}} td=$&td {{out_edge}}=1
  if s_level gt 0
    meas tran s_hold {{extreme}} v({{out}}) from=$&s_level to=$&stop
  end
  meas tran s_end find v({{out}}) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak {{compare}} {{half_vdd}}) and (final {{compare}} {{level}})
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = {{criterion}}
if ok
  echo "ebb {{key}}#{{tag}} kind={{kind}} status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb {{key}}#{{tag}} kind={{kind}} status=fail x=$&x delay=$&delay peak=$&peak"
end
