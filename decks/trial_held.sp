* trial {{key}}#{{tag}}: {{out}} held {{level_name}}, with {{constrained}} at x from the related edge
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
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil(({{stop}} + shift_before + shift_after) * 1e12) / 1e12
{{sources}}
echo "ebb begin {{key}}#{{tag}}"
delete all
save v({{out}}){{saves}}
tran {{step}} $&stop
{{pick_test}}
let s_peak = {{no_peak}}
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_peak {{extreme}} v({{out}}) from={{from}} to=$&stop
end
setplot const
let picked = tran1.s_picked
let peak = tran1.s_peak
let delay = 0
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
let ok1 = peak {{compare}} {{rail}}
let ok2 = ok1 and (peak {{compare}} {{glitch}})
* a held output jumps rail to rail within a fraction of a picosecond, so it gives the search no
* value to interpolate and is bisected
let usable = 0
let f = 0
let ok = {{criterion}}
if ok
  echo "ebb {{key}}#{{tag}} kind={{kind}} status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb {{key}}#{{tag}} kind={{kind}} status=fail x=$&x delay=$&delay peak=$&peak"
end
