* one trial of {{key}} with the constrained edge at a given offset, judged by both criteria
alter @cload[capacitance] = {{load}}
let go = 1
let code = 0
let limit = 1
let dref = -1

* reference, with the constrained edge far on the passing side
let x = {{reference_x}}
{{reference}}
let reference_ok = ok1
if ok1
  let dref = delay
  let limit = {{pushout}} * delay
end

let x = {{x}}
let t = 1
{{trial}}

if reference_ok and go
  echo "ebb {{key}} kind=result status=pass pass_fail=$&ok1 second=$&ok2 delay=$&delay peak=$&peak dref=$&dref"
else
  if code eq 0
    let code = 1
  end
  echo "ebb {{key}} kind=result status=fail code=$&code"
end
