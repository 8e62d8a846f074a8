* search {{name}}: the least passing x by {{criterion}}, to a bracket of {{resolution}} s
* Larger x passes. lo and hi are set before, and lo_known or hi_known marks an end that has
* already been judged. A warm search tries its centre first and takes the end on the side that
* the centre shows, so that its bracket starts {{reach}} s wide, where a known end no more than
* twice that from the centre is kept instead. least_pass1, most_fail1, least_pass2 and most_fail2
* hold the point's trials so far. The result is hi, the passing end of the final bracket.
let reach = {{reach}}
let widened = 0
let phase = 0
let t = 0
let n = 0
let cap = 0
let usable_lo = 0
let usable_hi = 0
let f_lo = 0
let f_hi = 0
if lo_known
  let phase = 1
end
if (phase eq 1) and hi_known
  let phase = 2
end
if warm and (centre gt lo) and (centre lt hi)
  let phase = -1
end

while go and (phase lt 3)
  let run = 1

  if phase eq -1
    let x = centre
  end
  if phase eq 0
    let x = lo
  end
  if phase eq 1
    let x = hi
  end

  if phase eq 2
    if cap eq 0
      let w = hi - lo
      let cap = 2
      while w gt {{resolution}} * (1 + 1e-9)
        let w = w / 2
        let cap = cap + 1
      end
      let kappa = 0.2 / (hi - lo)
    end
    let width = hi - lo
    * a bracket that halving brought to the resolution may lie a rounding error above it
    if width le {{resolution}} * (1 + 1e-9)
      let phase = 3
      let run = 0
    end
    if run and (n ge cap)
      let go = 0
      let code = 4
      let run = 0
    end
    if run
      let middle = (lo + hi) / 2
      if (not {{secant}}) or (not usable_lo) or (not usable_hi)
        let x = middle
      else
        * interpolate, truncate and project: the regula falsi estimate is moved towards the
        * middle by kappa * width^2, and kept within the leeway that still lets bisection finish
        * within the cap, so a secant that does not pay off never costs more than the spare steps
        let falsi = (hi * f_lo - lo * f_hi) / (f_lo - f_hi)
        let toward = (middle ge falsi) - (middle lt falsi)
        let truncated = middle
        if kappa * width ^ 2 le abs(middle - falsi)
          let truncated = falsi + toward * kappa * width ^ 2
        end
        let leeway = {{resolution}} / 2 * 2 ^ (cap - n) - width / 2
        let x = truncated
        if abs(truncated - middle) gt leeway
          let x = middle - toward * leeway
        end
        if leeway lt 0
          let x = middle
        end
      end
      let n = n + 1
    end
  end

  if run
    * on the 1 fs grid of the input breakpoints, so that the offset applied is the offset reported
    let x = floor(x * 1e15 + 0.5) / 1e15
    * A step that rounds to within 0.5 fs of an end would run that end's trial again and leave the
    * bracket as it was, so it takes the rounded middle instead.
    if (phase eq 2) and ((abs(x - lo) lt 0.5e-15) or (abs(x - hi) lt 0.5e-15))
      let x = floor((lo + hi) / 2 * 1e15 + 0.5) / 1e15
    end
    let t = t + 1
{{trial}}

    * under each criterion every pass lies above every failure of the point, or it is not monotonic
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
  end

  if go and run and (phase eq -1)
    if ok
      let hi = x
      let f_hi = f
      let usable_hi = usable
      let hi_known = 1
      let phase = 0
      if lo_known and (lo ge x - 2 * {{reach}})
        let phase = 2
      end
      if ({{most_fail}} gt lo) and ({{most_fail}} lt x) and ({{most_fail}} ge x - 2 * {{reach}})
        let lo = {{most_fail}}
        let lo_known = 1
        let phase = 2
      end
      if phase eq 0
        let lo = x - {{reach}}
        let lo_known = 0
        if lo lt {{lowest}}
          let lo = {{lowest}}
        end
      end
    else
      let lo = x
      let f_lo = f
      let usable_lo = usable
      let lo_known = 1
      let phase = 1
      if hi_known and (hi le x + 2 * {{reach}})
        let phase = 2
      end
      if ({{least_pass}} lt hi) and ({{least_pass}} gt x) and ({{least_pass}} le x + 2 * {{reach}})
        let hi = {{least_pass}}
        let hi_known = 1
        let phase = 2
      end
      if phase eq 1
        let hi = x + {{reach}}
        let hi_known = 0
        if hi gt {{highest}}
          let hi = {{highest}}
        end
      end
    end
    let run = 0
  end

  if go and run and (phase eq 0)
    if ok
      let hi = lo
      let f_hi = f
      let usable_hi = usable
      let hi_known = 1
      if lo le {{lowest}}
        let go = 0
        let code = 2
      end
      if go
        let reach = 2 * reach
        let lo = lo - reach
        if (lo lt {{lowest}}) or (widened ge {{widenings}})
          let lo = {{lowest}}
        end
        let widened = widened + 1
        * a failure that the point has already seen is a failing end that needs no trial
        if ({{most_fail}} ge lo) and ({{most_fail}} lt hi)
          let lo = {{most_fail}}
          let phase = 2
        end
      end
    else
      let f_lo = f
      let usable_lo = usable
      let phase = 1
      if hi_known
        let phase = 2
      end
      let reach = {{reach}}
      let widened = 0
    end
  else
    if go and run and (phase eq 1)
      if ok
        let f_hi = f
        let usable_hi = usable
        let phase = 2
      else
        let lo = hi
        let f_lo = f
        let usable_lo = usable
        if hi ge {{highest}}
          let go = 0
          let code = 3
        end
        if go
          let reach = 2 * reach
          let hi = hi + reach
          if (hi gt {{highest}}) or (widened ge {{widenings}})
            let hi = {{highest}}
          end
          let widened = widened + 1
          * a pass that the point has already seen is a passing end that needs no trial
          if ({{least_pass}} le hi) and ({{least_pass}} gt lo)
            let hi = {{least_pass}}
            let phase = 2
          end
        end
      end
    else
      if go and run and (phase eq 2)
        if ok
          let hi = x
          let f_hi = f
          let usable_hi = usable
        else
          let lo = x
          let f_lo = f
          let usable_lo = usable
        end
      end
    end
  end
end
