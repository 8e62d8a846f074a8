* constraint {{key}}
* The second criterion is solved first. Every trial that meets it also passes pass-fail, so its
* solution is the passing end of the pass-fail search.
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

* second criterion
let lo = {{second_lo}}
let hi = {{second_hi}}
let warm = {{second_warm}}
let centre = {{second_centre}}
* a failure or pass that a bound test saw here is an end that needs no trial
if (most_fail2 ge lo) and (most_fail2 lt hi)
  let lo = most_fail2
  let lo_known = 1
end
if (least_pass2 le hi) and (least_pass2 gt lo)
  let hi = least_pass2
  let hi_known = 1
end
let second = {{second_known}}
let second_lo = second
let second_steps = 0
if go and {{solve_second}}
{{second_search}}
  let second = hi
  let second_lo = lo
  let second_steps = n
end

* pass-fail, below the second criterion's solution
let first = second
let first_lo = second
let first_steps = 0
if go and {{solve_first}}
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
  echo "ebb {{key}} kind=result status=pass first_ps=$&first_ps first_fs=$&first_fs first_lo_ps=$&first_lo_ps first_lo_fs=$&first_lo_fs first_steps=$&first_steps second_ps=$&second_ps second_fs=$&second_fs second_lo_ps=$&second_lo_ps second_lo_fs=$&second_lo_fs second_steps=$&second_steps dref_ps=$&dref_ps dref_fs=$&dref_fs least_pass1_ps=$&least_pass1_ps least_pass1_fs=$&least_pass1_fs most_fail1_ps=$&most_fail1_ps most_fail1_fs=$&most_fail1_fs least_pass2_ps=$&least_pass2_ps least_pass2_fs=$&least_pass2_fs most_fail2_ps=$&most_fail2_ps most_fail2_fs=$&most_fail2_fs limited=0 limited_first=0"
else
  echo "ebb {{key}} kind=result status=fail code=$&code"
end
