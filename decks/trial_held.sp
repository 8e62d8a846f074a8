* trial {{key}}#{{tag}}: {{out}} held {{level_name}}, with {{constrained}} at x from the related edge
let te = {{related_time}} + {{sign}} * x
let te0 = te - {{half_ramp}}
let te1 = te + {{half_ramp}}
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
{{constrained_source}}
echo "ebb begin {{key}}#{{tag}}"
tran {{step}} {{stop}}
let s_peak = {{no_peak}}
meas tran s_peak {{extreme}} v({{out}}) from={{from}} to={{stop}}
setplot const
let peak = tran1.s_peak
let delay = 0
destroy all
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
