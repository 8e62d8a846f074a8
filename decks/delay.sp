* delay {{key}}: {{output}} {{output_edge}} from {{input}} {{input_edge}} at a load of {{load}} F
{{sources}}
alter @cload[capacitance] = {{load}}
echo "ebb begin {{key}}#run"
delete all
save v({{input}}) v({{output}})
tran {{step}} {{stop}}

* a meas that finds no crossing sets nothing, so each result starts as a sentinel of -1
let s_delay = -1
let s_low = -1
let s_high = -1
let s_end = -1
meas tran s_delay trig v({{input}}) val={{level_50}} td={{td}} {{input_edge}}=1 targ v({{output}}) val={{level_50}} td={{td}} {{output_edge}}=1
meas tran s_low when v({{output}})={{level_20}} td={{td}} {{output_edge}}=1
meas tran s_high when v({{output}})={{level_80}} td={{td}} {{output_edge}}=1
meas tran s_end find v({{output}}) at={{end_at}}

* Keep the results in const and free every plot, so that a long session does not grow and the
* next point's transient is tran1 again.
setplot const
let delay = tran1.s_delay
let low = tran1.s_low
let high = tran1.s_high
let end = tran1.s_end
destroy all

* the output must cross all three levels and end within 10 % of its new rail
let slew = abs(high - low)
let ok = (delay gt -0.5) and (low gt 0) and (high gt 0) and (end gt -0.5) and (end {{settled}})
if ok
  echo "ebb {{key}}#run kind=run status=pass delay=$&delay slew=$&slew"
  echo "ebb {{key}} kind=result status=pass delay=$&delay slew=$&slew"
else
  echo "ebb {{key}}#run kind=run status=fail delay=$&delay slew=$&slew"
  echo "ebb {{key}} kind=result status=fail delay=$&delay slew=$&slew"
end
