* bound test {{key}}
* The table's value holds here where the written criterion fails a trial the bound below it and
* passes one the bound above it. A pulse's lower trial is never narrower than its ramps, and where
* a pulse as wide as its ramps passes, that width is the value and no upper trial is needed.
alter @cload[capacitance] = {{load}}
let go = 1
let code = 0
let limit = 1
let least_pass1 = 1
let most_fail1 = -1
let least_pass2 = 1
let most_fail2 = -1

* reference, with the constrained edge far on the passing side
let x = {{reference_x}}
{{reference}}
if ok1
  let dref = delay
  let limit = {{pushout}} * delay
else
  let go = 0
  if code eq 0
    let code = 1
  end
  let dref = -1
end

let low_ok = 0
let high_ok = 0
let high_run = 0
let t = 0
while go and (t lt 2)
  let t = t + 1
  let x = {{low}}
  if t eq 2
    let x = {{high}}
  end
{{trial}}

  * under each criterion every pass lies above every failure, or the point is not monotonic
  if (ok1 and (x lt most_fail1)) or ((not ok1) and (x gt least_pass1))
    let go = 0
    let code = 5
  end
  if (ok2 and (x lt most_fail2)) or ((not ok2) and (x gt least_pass2))
    let go = 0
    let code = 5
  end
  if ok1 and (x lt least_pass1)
    let least_pass1 = x
  end
  if (not ok1) and (x gt most_fail1)
    let most_fail1 = x
  end
  if ok2 and (x lt least_pass2)
    let least_pass2 = x
  end
  if (not ok2) and (x gt most_fail2)
    let most_fail2 = x
  end

  if t eq 1
    let low_ok = ok2
    if ok2 and {{low_is_ramp}}
      let t = 2
    end
  else
    let high_ok = ok2
    let high_run = 1
  end
end

* echo prints six digits, so each time goes out as whole picoseconds and femtoseconds
let dref_ps = floor(dref * 1e12)
let dref_fs = (dref * 1e12 - dref_ps) * 1e3
let least_pass1_ps = floor(least_pass1 * 1e12)
let least_pass1_fs = (least_pass1 * 1e12 - least_pass1_ps) * 1e3
let most_fail1_ps = floor(most_fail1 * 1e12)
let most_fail1_fs = (most_fail1 * 1e12 - most_fail1_ps) * 1e3
let least_pass2_ps = floor(least_pass2 * 1e12)
let least_pass2_fs = (least_pass2 * 1e12 - least_pass2_ps) * 1e3
let most_fail2_ps = floor(most_fail2 * 1e12)
let most_fail2_fs = (most_fail2 * 1e12 - most_fail2_ps) * 1e3
if go
  echo "ebb {{key}} kind=result status=pass low_ok=$&low_ok high_ok=$&high_ok high_run=$&high_run dref_ps=$&dref_ps dref_fs=$&dref_fs least_pass1_ps=$&least_pass1_ps least_pass1_fs=$&least_pass1_fs most_fail1_ps=$&most_fail1_ps most_fail1_fs=$&most_fail1_fs least_pass2_ps=$&least_pass2_ps least_pass2_fs=$&least_pass2_fs most_fail2_ps=$&most_fail2_ps most_fail2_fs=$&most_fail2_fs"
else
  echo "ebb {{key}} kind=result status=fail code=$&code"
end
