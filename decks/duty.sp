* duty {{key}}: time above {{level}} V of each gate net from {{start}} to {{stop}} s
{{sources}}
echo "ebb begin {{key}}#run"
delete all
save {{saves}}
tran {{step}} {{stop}}

* window overlap of each interval between two time points
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let from = (t0 + {{start}} + abs(t0 - {{start}})) / 2
let to = (t1 + {{stop}} - abs(t1 - {{stop}})) / 2
let overlap = (to - from + abs(to - from)) / 2

* Each net is taken as linear between two time points, so an interval that holds a crossing counts
* the part above the level and not its ends alone. Each result starts as a sentinel of -1.
let net_index = 0
foreach net {{nets}}
  let d$&net_index = -1
  let u = v($net) - {{level}}
  let u0 = u[0,n-2]
  let u1 = u[1,n-1]
  let above = (u0 + abs(u0) + u1 + abs(u1)) / (2 * (abs(u0) + abs(u1)) + 1e-30)
  let d$&net_index = mean(above * overlap) * (n - 1) / ({{stop}} - {{start}})
  let net_index = net_index + 1
end

* Keep the results in const and free every plot, so that a long session does not grow and the
* next point's transient is tran1 again.
setplot const
* a result still at its sentinel fails the point
let ok = 1
let net_index = 0
foreach net {{nets}}
  let d$&net_index = tran1.d$&net_index
  let ok = ok and (d$&net_index ge 0)
  let net_index = net_index + 1
end
destroy all

if ok
  echo "ebb {{key}}#run kind=run status=pass"
  echo "ebb {{key}} kind=result status=pass {{values}}"
else
  echo "ebb {{key}}#run kind=run status=fail"
  echo "ebb {{key}} kind=result status=fail {{values}}"
end
