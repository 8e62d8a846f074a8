* capacitance {{key}}: {{source}} drives a {{first_edge}} and then a {{second_edge}}
{{sources}}
alter @cload[capacitance] = {{load}}
echo "ebb begin {{key}}#run"
delete all
save i({{source}})
tran {{step}} {{stop}}

* The charge is the plain trapezoidal integral of the pin's current, read at the window's ends.
* ngspice's meas integ gives another value in a sourced script than in a whole deck, in the fifth
* digit, while integ of the vector gives the same in both. A find that fails sets nothing, so
* each reading starts as a sentinel of 1 C, far above any pin's charge.
let charge = integ(i({{source}}))
let s_first_from = 1
let s_first_to = 1
let s_second_from = 1
let s_second_to = 1
meas tran s_first_from find charge at={{first_from}}
meas tran s_first_to find charge at={{first_to}}
meas tran s_second_from find charge at={{second_from}}
meas tran s_second_to find charge at={{second_to}}
let s_valid = (abs(s_first_from) lt 1e-6) and (abs(s_first_to) lt 1e-6) and (abs(s_second_from) lt 1e-6) and (abs(s_second_to) lt 1e-6)
let s_first = s_first_to - s_first_from
let s_second = s_second_to - s_second_from

* Keep the results in const and free every plot, so that a long session does not grow and the
* next point's transient is tran1 again.
setplot const
let first = tran1.s_first
let second = tran1.s_second
let valid = tran1.s_valid
destroy all

* each edge's charge over the swing is the pin's capacitance on that edge
let c_first = abs(first) / {{vdd}}
let c_second = abs(second) / {{vdd}}
let ok = valid
if ok
  echo "ebb {{key}}#run kind=run status=pass {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
  echo "ebb {{key}} kind=result status=pass {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
else
  echo "ebb {{key}}#run kind=run status=fail {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
  echo "ebb {{key}} kind=result status=fail {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
end
