* capacitance {{key}}: {{source}} drives a {{first_edge}} and then a {{second_edge}}
{{sources}}
echo "ebb begin {{key}}#run"
delete all
save i({{source}})
tran {{step}} {{stop}}

* a meas that fails sets nothing, so each charge starts as a sentinel of -1
let s_first = -1
let s_second = -1
meas tran s_first integ i({{source}}) from={{first_from}} to={{first_to}}
meas tran s_second integ i({{source}}) from={{second_from}} to={{second_to}}

* Keep the results in const and free every plot, so that a long session does not grow and the
* next point's transient is tran1 again.
setplot const
let first = tran1.s_first
let second = tran1.s_second
destroy all

* Each edge's charge over the swing is the pin's capacitance on that edge. The bound of 1e-6 C lies
* far above any pin's charge and fails only the sentinel.
let c_first = abs(first) / {{vdd}}
let c_second = abs(second) / {{vdd}}
let ok = (abs(first) lt 1e-6) and (abs(second) lt 1e-6)
if ok
  echo "ebb {{key}}#run kind=run status=pass {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
  echo "ebb {{key}} kind=result status=pass {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
else
  echo "ebb {{key}}#run kind=run status=fail {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
  echo "ebb {{key}} kind=result status=fail {{first_edge}}=$&c_first {{second_edge}}=$&c_second"
end
