* pulse width {{key}}
* A pulse cannot be narrower than its ramps, so the ramp width is tried first. Where it passes,
* it is the value and the point is ramp-limited.
alter @cload[capacitance] = {{load}}
let go = 1
let code = 0
let limit = 1
let lo_known = 0
let hi_known = 0
* every pass and failure so far, under each criterion; a checked midpoint on the grid starts
* from those of its check
let least_pass1 = {{least_pass1}}
let most_fail1 = {{most_fail1}}
let least_pass2 = {{least_pass2}}
let most_fail2 = {{most_fail2}}

* reference, with a wide pulse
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

* pulse as narrow as its ramps, unless a check at this point has shown its outcome already
let limited = 0
let limited_first = 0
let ramp_known = (most_fail2 ge {{ramp_width}}) or (least_pass2 le {{ramp_width}} + 1e-16)
if go and {{solve_second}} and (ramp_known eq 0)
  let x = {{ramp_width}}
{{ramp}}
  if ok2
    let limited = 1
    let least_pass2 = x
  else
    let most_fail2 = x
  end
  if ok1
    let limited_first = 1
    let least_pass1 = x
  else
    let most_fail1 = x
  end
end
if ({{solve_second}} eq 0) or ramp_known
  let limited = least_pass2 le {{ramp_width}} + 1e-16
  let limited_first = least_pass1 le {{ramp_width}} + 1e-16
end

* second criterion
let lo = {{second_lo}}
let hi = {{second_hi}}
let warm = {{second_warm}}
let centre = {{second_centre}}
if (most_fail2 ge lo) and (most_fail2 lt hi)
  let lo = most_fail2
  let lo_known = 1
end
if (least_pass2 le hi) and (least_pass2 gt lo)
  let hi = least_pass2
  let hi_known = 1
end
let second = {{ramp_width}}
let second_lo = second
let second_steps = 0
if go and (limited eq 0) and {{solve_second}}
{{second_search}}
  let second = hi
  let second_lo = lo
  let second_steps = n
end
if (limited eq 0) and ({{solve_second}} eq 0)
  let second = {{second_known}}
  let second_lo = second
end

* pass-fail, below the second criterion's solution
let first = second
let first_lo = second
let first_steps = 0
if limited_first
  let first = {{ramp_width}}
  let first_lo = first
end
if go and (limited_first eq 0) and {{solve_first}}
  * the trials so far bound pass-fail already: its least pass lies at or below the second
  * criterion's solution, and a failure above the warm failing end is a closer one
  let lo = {{first_lo}}
  let lo_known = 0
  let hi = least_pass1
  let hi_known = 1
  if lo ge hi
    let lo = hi - {{reach}}
  end
  if lo lt {{lowest}}
    let lo = {{lowest}}
  end
  if (most_fail1 ge lo) and (most_fail1 lt hi)
    let lo = most_fail1
    let lo_known = 1
  end
  let warm = {{first_warm}}
  let centre = {{first_centre}}
{{first_search}}
  let first = hi
  let first_lo = lo
  let first_steps = n
end

* echo prints six digits, so each result goes out as whole picoseconds and femtoseconds
let first_ps = floor(first * 1e12)
let first_fs = (first * 1e12 - first_ps) * 1e3
let first_lo_ps = floor(first_lo * 1e12)
let first_lo_fs = (first_lo * 1e12 - first_lo_ps) * 1e3
let second_ps = floor(second * 1e12)
let second_fs = (second * 1e12 - second_ps) * 1e3
let second_lo_ps = floor(second_lo * 1e12)
let second_lo_fs = (second_lo * 1e12 - second_lo_ps) * 1e3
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
  echo "ebb {{key}} kind=result status=pass first_ps=$&first_ps first_fs=$&first_fs first_lo_ps=$&first_lo_ps first_lo_fs=$&first_lo_fs first_steps=$&first_steps second_ps=$&second_ps second_fs=$&second_fs second_lo_ps=$&second_lo_ps second_lo_fs=$&second_lo_fs second_steps=$&second_steps dref_ps=$&dref_ps dref_fs=$&dref_fs least_pass1_ps=$&least_pass1_ps least_pass1_fs=$&least_pass1_fs most_fail1_ps=$&most_fail1_ps most_fail1_fs=$&most_fail1_fs least_pass2_ps=$&least_pass2_ps least_pass2_fs=$&least_pass2_fs most_fail2_ps=$&most_fail2_ps most_fail2_fs=$&most_fail2_fs limited=$&limited limited_first=$&limited_first"
else
  echo "ebb {{key}} kind=result status=fail code=$&code"
end
