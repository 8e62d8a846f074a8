* ebbage sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, extracted netlist
* written by the test DeckCase.SetupChecksAreTheSessionTheCodeWrites of tests/deck_test.cpp, run with EBBAGE_WRITE_CASES=1
.lib "{{models}}" tt
.include "{{netlist}}"
.temp 25
.option method=trap

vsupply vpwr 0 1.8
vin_clk clk 0 pwl(0 0 1 0)
vin_d d 0 pwl(0 0 1 0)
vin_reset_b reset_b 0 pwl(0 0 1 0)

cload q 0 2e-15

xcell clk d reset_b 0 0 vpwr vpwr q  sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
op
setplot const
destroy all
* constraint constraint/D/setup_rising/fall_constraint/check/0.5/0.875
* The second criterion is solved first. Every trial that meets it also passes pass-fail, so its
* solution is the passing end of the pass-fail search.
alter @cload[capacitance] = 2e-15
let go = 1
let code = 0
let limit = 1
let lo_known = 0
let hi_known = 0
* every pass and failure so far, under each criterion; a checked midpoint on the grid starts
* from those of its check
let least_pass1 = 1
let most_fail1 = -1
let least_pass2 = 1
let most_fail2 = -1

* reference, with the constrained edge far on the passing side
let x = 3.441666667e-09
* trial constraint/D/setup_rising/fall_constraint/check/0.5/0.875#ref: q fall from clk rise, with D at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -(-1) * x + 3.125e-10 - 0
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = -1 * x + 3.125e-10 - 0
let shift_after = (shift_after + abs(shift_after)) / 2
let te = 1.62e-09 + shift_before + -1 * x
let te0 = te - 7.29167e-10
let te1 = te + 7.29167e-10
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil((3.186666667e-09 + shift_before + shift_after) * 1e12) / 1e12
compose pwl_clk values 0 0 2e-11 0 3.6667e-11 1.8 6.11667e-10 1.8 6.28333e-10 0 0 0 0 1.8
let pwl_clk[10] = floor((1.203333e-09 + shift_before) * 1e15 + 0.5) / 1e15
let pwl_clk[12] = floor((2.036667e-09 + shift_before) * 1e15 + 0.5) / 1e15
alter @vin_clk[pwl] = pwl_clk
compose pwl_d values 0 1.8 0 1.8 0 0 0 0
let pwl_d[2] = te0
let pwl_d[4] = te1
let pwl_d[6] = stop - 2.5e-12
alter @vin_d[pwl] = pwl_d
alter @vin_reset_b[pwl] = [ 0 1.8 ]
let end_at = stop - 5e-12
let td = 1.203333333e-09 + shift_before
echo "ebb begin constraint/D/setup_rising/fall_constraint/check/0.5/0.875#ref"
delete all
save v(clk) v(q)
tran 5e-12 $&stop
let s_picked = 1
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td fall=1
  meas tran s_level when v(q)=0.18 td=$&td fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = ok1
if ok
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/0.875#ref kind=ref status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/0.875#ref kind=ref status=fail x=$&x delay=$&delay peak=$&peak"
end

if ok1
  let dref = delay
  let limit = 1.1 * delay
else
  let go = 0
  if code eq 0
    let code = 1
  end
  let dref = -1
end

* second criterion
let lo = 3.44965e-10
let hi = 3.76965e-10
let warm = 1
let centre = 3.60965e-10
* a failure or pass that a bound test saw here is an end that needs no trial
if (most_fail2 ge lo) and (most_fail2 lt hi)
  let lo = most_fail2
  let lo_known = 1
end
if (least_pass2 le hi) and (least_pass2 gt lo)
  let hi = least_pass2
  let hi_known = 1
end
let second = 0
let second_lo = second
let second_steps = 0
if go and 1
* search b: the least passing x by ok2, to a bracket of 5e-14 s
* Larger x passes. lo and hi are set before, and lo_known or hi_known marks an end that has
* already been judged. A warm search tries its centre first and takes the end on the side that
* the centre shows, so that its bracket starts 1.6e-11 s wide, where a known end no more than
* twice that from the centre is kept instead. least_pass1, most_fail1, least_pass2 and most_fail2
* hold the point's trials so far. The result is hi, the passing end of the final bracket.
let reach = 1.6e-11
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
      while w gt 5e-14 * (1 + 1e-9)
        let w = w / 2
        let cap = cap + 1
      end
      let kappa = 0.2 / (hi - lo)
    end
    let width = hi - lo
    * a bracket that halving brought to the resolution may lie a rounding error above it
    if width le 5e-14 * (1 + 1e-9)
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
      if (not 1) or (not usable_lo) or (not usable_hi)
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
        let leeway = 5e-14 / 2 * 2 ^ (cap - n) - width / 2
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
* trial constraint/D/setup_rising/fall_constraint/check/0.5/0.875#b$&t: q fall from clk rise, with D at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -(-1) * x + 3.125e-10 - 0
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = -1 * x + 3.125e-10 - 0
let shift_after = (shift_after + abs(shift_after)) / 2
let te = 1.62e-09 + shift_before + -1 * x
let te0 = te - 7.29167e-10
let te1 = te + 7.29167e-10
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil((3.186666667e-09 + shift_before + shift_after) * 1e12) / 1e12
compose pwl_clk values 0 0 2e-11 0 3.6667e-11 1.8 6.11667e-10 1.8 6.28333e-10 0 0 0 0 1.8
let pwl_clk[10] = floor((1.203333e-09 + shift_before) * 1e15 + 0.5) / 1e15
let pwl_clk[12] = floor((2.036667e-09 + shift_before) * 1e15 + 0.5) / 1e15
alter @vin_clk[pwl] = pwl_clk
compose pwl_d values 0 1.8 0 1.8 0 0 0 0
let pwl_d[2] = te0
let pwl_d[4] = te1
let pwl_d[6] = stop - 2.5e-12
alter @vin_d[pwl] = pwl_d
alter @vin_reset_b[pwl] = [ 0 1.8 ]
let end_at = stop - 5e-12
let td = 1.203333333e-09 + shift_before
echo "ebb begin constraint/D/setup_rising/fall_constraint/check/0.5/0.875#b$&t"
delete all
save v(clk) v(q)
tran 5e-12 $&stop
let s_picked = 1
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td fall=1
  meas tran s_level when v(q)=0.18 td=$&td fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = ok2
if ok
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/0.875#b$&t kind=trial status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/0.875#b$&t kind=trial status=fail x=$&x delay=$&delay peak=$&peak"
end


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
      if lo_known and (lo ge x - 2 * 1.6e-11)
        let phase = 2
      end
      if (most_fail2 gt lo) and (most_fail2 lt x) and (most_fail2 ge x - 2 * 1.6e-11)
        let lo = most_fail2
        let lo_known = 1
        let phase = 2
      end
      if phase eq 0
        let lo = x - 1.6e-11
        let lo_known = 0
        if lo lt 1.20965e-10
          let lo = 1.20965e-10
        end
      end
    else
      let lo = x
      let f_lo = f
      let usable_lo = usable
      let lo_known = 1
      let phase = 1
      if hi_known and (hi le x + 2 * 1.6e-11)
        let phase = 2
      end
      if (least_pass2 lt hi) and (least_pass2 gt x) and (least_pass2 le x + 2 * 1.6e-11)
        let hi = least_pass2
        let hi_known = 1
        let phase = 2
      end
      if phase eq 1
        let hi = x + 1.6e-11
        let hi_known = 0
        if hi gt 6.00965e-10
          let hi = 6.00965e-10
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
      if lo le 1.20965e-10
        let go = 0
        let code = 2
      end
      if go
        let reach = 2 * reach
        let lo = lo - reach
        if (lo lt 1.20965e-10) or (widened ge 3)
          let lo = 1.20965e-10
        end
        let widened = widened + 1
        * a failure that the point has already seen is a failing end that needs no trial
        if (most_fail2 ge lo) and (most_fail2 lt hi)
          let lo = most_fail2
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
      let reach = 1.6e-11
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
        if hi ge 6.00965e-10
          let go = 0
          let code = 3
        end
        if go
          let reach = 2 * reach
          let hi = hi + reach
          if (hi gt 6.00965e-10) or (widened ge 3)
            let hi = 6.00965e-10
          end
          let widened = widened + 1
          * a pass that the point has already seen is a passing end that needs no trial
          if (least_pass2 le hi) and (least_pass2 gt lo)
            let hi = least_pass2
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

  let second = hi
  let second_lo = lo
  let second_steps = n
end

* pass-fail, below the second criterion's solution
let first = second
let first_lo = second
let first_steps = 0
if go and 0
  * the trials so far bound pass-fail already: its least pass lies at or below the second
  * criterion's solution, and a failure above the warm failing end is a closer one
  let lo = -3.441666667e-09
  let lo_known = 0
  let hi = least_pass1
  let hi_known = 1
  if lo ge hi
    let lo = hi - 1.6e-11
  end
  if lo lt 1.20965e-10
    let lo = 1.20965e-10
  end
  if (most_fail1 ge lo) and (most_fail1 lt hi)
    let lo = most_fail1
    let lo_known = 1
  end
  let warm = 0
  let centre = 0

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
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/0.875 kind=result status=pass first_ps=$&first_ps first_fs=$&first_fs first_lo_ps=$&first_lo_ps first_lo_fs=$&first_lo_fs first_steps=$&first_steps second_ps=$&second_ps second_fs=$&second_fs second_lo_ps=$&second_lo_ps second_lo_fs=$&second_lo_fs second_steps=$&second_steps dref_ps=$&dref_ps dref_fs=$&dref_fs least_pass1_ps=$&least_pass1_ps least_pass1_fs=$&least_pass1_fs most_fail1_ps=$&most_fail1_ps most_fail1_fs=$&most_fail1_fs least_pass2_ps=$&least_pass2_ps least_pass2_fs=$&least_pass2_fs most_fail2_ps=$&most_fail2_ps most_fail2_fs=$&most_fail2_fs limited=0 limited_first=0"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/0.875 kind=result status=fail code=$&code"
end
* constraint constraint/D/setup_rising/fall_constraint/check/0.5/1.125
* The second criterion is solved first. Every trial that meets it also passes pass-fail, so its
* solution is the passing end of the pass-fail search.
alter @cload[capacitance] = 2e-15
let go = 1
let code = 0
let limit = 1
let lo_known = 0
let hi_known = 0
* every pass and failure so far, under each criterion; a checked midpoint on the grid starts
* from those of its check
let least_pass1 = 1
let most_fail1 = -1
let least_pass2 = 1
let most_fail2 = -1

* reference, with the constrained edge far on the passing side
let x = 3.858333333e-09
* trial constraint/D/setup_rising/fall_constraint/check/0.5/1.125#ref: q fall from clk rise, with D at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -(-1) * x + 5.208333333e-10 - 0
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = -1 * x + 5.208333333e-10 - 0
let shift_after = (shift_after + abs(shift_after)) / 2
let te = 1.62e-09 + shift_before + -1 * x
let te0 = te - 9.375e-10
let te1 = te + 9.375e-10
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil((3.186666667e-09 + shift_before + shift_after) * 1e12) / 1e12
compose pwl_clk values 0 0 2e-11 0 3.6667e-11 1.8 6.11667e-10 1.8 6.28333e-10 0 0 0 0 1.8
let pwl_clk[10] = floor((1.203333e-09 + shift_before) * 1e15 + 0.5) / 1e15
let pwl_clk[12] = floor((2.036667e-09 + shift_before) * 1e15 + 0.5) / 1e15
alter @vin_clk[pwl] = pwl_clk
compose pwl_d values 0 1.8 0 1.8 0 0 0 0
let pwl_d[2] = te0
let pwl_d[4] = te1
let pwl_d[6] = stop - 2.5e-12
alter @vin_d[pwl] = pwl_d
alter @vin_reset_b[pwl] = [ 0 1.8 ]
let end_at = stop - 5e-12
let td = 1.203333333e-09 + shift_before
echo "ebb begin constraint/D/setup_rising/fall_constraint/check/0.5/1.125#ref"
delete all
save v(clk) v(q)
tran 5e-12 $&stop
let s_picked = 1
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td fall=1
  meas tran s_level when v(q)=0.18 td=$&td fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = ok1
if ok
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/1.125#ref kind=ref status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/1.125#ref kind=ref status=fail x=$&x delay=$&delay peak=$&peak"
end

if ok1
  let dref = delay
  let limit = 1.1 * delay
else
  let go = 0
  if code eq 0
    let code = 1
  end
  let dref = -1
end

* second criterion
let lo = 4.25386e-10
let hi = 4.57386e-10
let warm = 1
let centre = 4.41386e-10
* a failure or pass that a bound test saw here is an end that needs no trial
if (most_fail2 ge lo) and (most_fail2 lt hi)
  let lo = most_fail2
  let lo_known = 1
end
if (least_pass2 le hi) and (least_pass2 gt lo)
  let hi = least_pass2
  let hi_known = 1
end
let second = 0
let second_lo = second
let second_steps = 0
if go and 1
* search b: the least passing x by ok2, to a bracket of 5e-14 s
* Larger x passes. lo and hi are set before, and lo_known or hi_known marks an end that has
* already been judged. A warm search tries its centre first and takes the end on the side that
* the centre shows, so that its bracket starts 1.6e-11 s wide, where a known end no more than
* twice that from the centre is kept instead. least_pass1, most_fail1, least_pass2 and most_fail2
* hold the point's trials so far. The result is hi, the passing end of the final bracket.
let reach = 1.6e-11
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
      while w gt 5e-14 * (1 + 1e-9)
        let w = w / 2
        let cap = cap + 1
      end
      let kappa = 0.2 / (hi - lo)
    end
    let width = hi - lo
    * a bracket that halving brought to the resolution may lie a rounding error above it
    if width le 5e-14 * (1 + 1e-9)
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
      if (not 1) or (not usable_lo) or (not usable_hi)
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
        let leeway = 5e-14 / 2 * 2 ^ (cap - n) - width / 2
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
* trial constraint/D/setup_rising/fall_constraint/check/0.5/1.125#b$&t: q fall from clk rise, with D at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -(-1) * x + 5.208333333e-10 - 0
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = -1 * x + 5.208333333e-10 - 0
let shift_after = (shift_after + abs(shift_after)) / 2
let te = 1.62e-09 + shift_before + -1 * x
let te0 = te - 9.375e-10
let te1 = te + 9.375e-10
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil((3.186666667e-09 + shift_before + shift_after) * 1e12) / 1e12
compose pwl_clk values 0 0 2e-11 0 3.6667e-11 1.8 6.11667e-10 1.8 6.28333e-10 0 0 0 0 1.8
let pwl_clk[10] = floor((1.203333e-09 + shift_before) * 1e15 + 0.5) / 1e15
let pwl_clk[12] = floor((2.036667e-09 + shift_before) * 1e15 + 0.5) / 1e15
alter @vin_clk[pwl] = pwl_clk
compose pwl_d values 0 1.8 0 1.8 0 0 0 0
let pwl_d[2] = te0
let pwl_d[4] = te1
let pwl_d[6] = stop - 2.5e-12
alter @vin_d[pwl] = pwl_d
alter @vin_reset_b[pwl] = [ 0 1.8 ]
let end_at = stop - 5e-12
let td = 1.203333333e-09 + shift_before
echo "ebb begin constraint/D/setup_rising/fall_constraint/check/0.5/1.125#b$&t"
delete all
save v(clk) v(q)
tran 5e-12 $&stop
let s_picked = 1
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td fall=1
  meas tran s_level when v(q)=0.18 td=$&td fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = ok2
if ok
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/1.125#b$&t kind=trial status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/1.125#b$&t kind=trial status=fail x=$&x delay=$&delay peak=$&peak"
end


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
      if lo_known and (lo ge x - 2 * 1.6e-11)
        let phase = 2
      end
      if (most_fail2 gt lo) and (most_fail2 lt x) and (most_fail2 ge x - 2 * 1.6e-11)
        let lo = most_fail2
        let lo_known = 1
        let phase = 2
      end
      if phase eq 0
        let lo = x - 1.6e-11
        let lo_known = 0
        if lo lt 2.01386e-10
          let lo = 2.01386e-10
        end
      end
    else
      let lo = x
      let f_lo = f
      let usable_lo = usable
      let lo_known = 1
      let phase = 1
      if hi_known and (hi le x + 2 * 1.6e-11)
        let phase = 2
      end
      if (least_pass2 lt hi) and (least_pass2 gt x) and (least_pass2 le x + 2 * 1.6e-11)
        let hi = least_pass2
        let hi_known = 1
        let phase = 2
      end
      if phase eq 1
        let hi = x + 1.6e-11
        let hi_known = 0
        if hi gt 6.81386e-10
          let hi = 6.81386e-10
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
      if lo le 2.01386e-10
        let go = 0
        let code = 2
      end
      if go
        let reach = 2 * reach
        let lo = lo - reach
        if (lo lt 2.01386e-10) or (widened ge 3)
          let lo = 2.01386e-10
        end
        let widened = widened + 1
        * a failure that the point has already seen is a failing end that needs no trial
        if (most_fail2 ge lo) and (most_fail2 lt hi)
          let lo = most_fail2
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
      let reach = 1.6e-11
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
        if hi ge 6.81386e-10
          let go = 0
          let code = 3
        end
        if go
          let reach = 2 * reach
          let hi = hi + reach
          if (hi gt 6.81386e-10) or (widened ge 3)
            let hi = 6.81386e-10
          end
          let widened = widened + 1
          * a pass that the point has already seen is a passing end that needs no trial
          if (least_pass2 le hi) and (least_pass2 gt lo)
            let hi = least_pass2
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

  let second = hi
  let second_lo = lo
  let second_steps = n
end

* pass-fail, below the second criterion's solution
let first = second
let first_lo = second
let first_steps = 0
if go and 0
  * the trials so far bound pass-fail already: its least pass lies at or below the second
  * criterion's solution, and a failure above the warm failing end is a closer one
  let lo = -3.858333333e-09
  let lo_known = 0
  let hi = least_pass1
  let hi_known = 1
  if lo ge hi
    let lo = hi - 1.6e-11
  end
  if lo lt 2.01386e-10
    let lo = 2.01386e-10
  end
  if (most_fail1 ge lo) and (most_fail1 lt hi)
    let lo = most_fail1
    let lo_known = 1
  end
  let warm = 0
  let centre = 0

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
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/1.125 kind=result status=pass first_ps=$&first_ps first_fs=$&first_fs first_lo_ps=$&first_lo_ps first_lo_fs=$&first_lo_fs first_steps=$&first_steps second_ps=$&second_ps second_fs=$&second_fs second_lo_ps=$&second_lo_ps second_lo_fs=$&second_lo_fs second_steps=$&second_steps dref_ps=$&dref_ps dref_fs=$&dref_fs least_pass1_ps=$&least_pass1_ps least_pass1_fs=$&least_pass1_fs most_fail1_ps=$&most_fail1_ps most_fail1_fs=$&most_fail1_fs least_pass2_ps=$&least_pass2_ps least_pass2_fs=$&least_pass2_fs most_fail2_ps=$&most_fail2_ps most_fail2_fs=$&most_fail2_fs limited=0 limited_first=0"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.5/1.125 kind=result status=fail code=$&code"
end
* constraint constraint/D/setup_rising/fall_constraint/check/0.625/1
* The second criterion is solved first. Every trial that meets it also passes pass-fail, so its
* solution is the passing end of the pass-fail search.
alter @cload[capacitance] = 2e-15
let go = 1
let code = 0
let limit = 1
let lo_known = 0
let hi_known = 0
* every pass and failure so far, under each criterion; a checked midpoint on the grid starts
* from those of its check
let least_pass1 = 1
let most_fail1 = -1
let least_pass2 = 1
let most_fail2 = -1

* reference, with the constrained edge far on the passing side
let x = 3.858333333e-09
* trial constraint/D/setup_rising/fall_constraint/check/0.625/1#ref: q fall from clk rise, with D at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -(-1) * x + 3.125e-10 - 0
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = -1 * x + 3.125e-10 - 0
let shift_after = (shift_after + abs(shift_after)) / 2
let te = 1.724167e-09 + shift_before + -1 * x
let te0 = te - 8.33333e-10
let te1 = te + 8.33333e-10
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil((3.395e-09 + shift_before + shift_after) * 1e12) / 1e12
compose pwl_clk values 0 0 2e-11 0 3.6667e-11 1.8 6.11667e-10 1.8 6.28333e-10 0 0 0 0 1.8
let pwl_clk[10] = floor((1.203333e-09 + shift_before) * 1e15 + 0.5) / 1e15
let pwl_clk[12] = floor((2.245e-09 + shift_before) * 1e15 + 0.5) / 1e15
alter @vin_clk[pwl] = pwl_clk
compose pwl_d values 0 1.8 0 1.8 0 0 0 0
let pwl_d[2] = te0
let pwl_d[4] = te1
let pwl_d[6] = stop - 2.5e-12
alter @vin_d[pwl] = pwl_d
alter @vin_reset_b[pwl] = [ 0 1.8 ]
let end_at = stop - 5e-12
let td = 1.203333333e-09 + shift_before
echo "ebb begin constraint/D/setup_rising/fall_constraint/check/0.625/1#ref"
delete all
save v(clk) v(q)
tran 5e-12 $&stop
let s_picked = 1
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td fall=1
  meas tran s_level when v(q)=0.18 td=$&td fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = ok1
if ok
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.625/1#ref kind=ref status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.625/1#ref kind=ref status=fail x=$&x delay=$&delay peak=$&peak"
end

if ok1
  let dref = delay
  let limit = 1.1 * delay
else
  let go = 0
  if code eq 0
    let code = 1
  end
  let dref = -1
end

* second criterion
let lo = 3.7293e-10
let hi = 4.0493e-10
let warm = 1
let centre = 3.8893e-10
* a failure or pass that a bound test saw here is an end that needs no trial
if (most_fail2 ge lo) and (most_fail2 lt hi)
  let lo = most_fail2
  let lo_known = 1
end
if (least_pass2 le hi) and (least_pass2 gt lo)
  let hi = least_pass2
  let hi_known = 1
end
let second = 0
let second_lo = second
let second_steps = 0
if go and 1
* search b: the least passing x by ok2, to a bracket of 5e-14 s
* Larger x passes. lo and hi are set before, and lo_known or hi_known marks an end that has
* already been judged. A warm search tries its centre first and takes the end on the side that
* the centre shows, so that its bracket starts 1.6e-11 s wide, where a known end no more than
* twice that from the centre is kept instead. least_pass1, most_fail1, least_pass2 and most_fail2
* hold the point's trials so far. The result is hi, the passing end of the final bracket.
let reach = 1.6e-11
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
      while w gt 5e-14 * (1 + 1e-9)
        let w = w / 2
        let cap = cap + 1
      end
      let kappa = 0.2 / (hi - lo)
    end
    let width = hi - lo
    * a bracket that halving brought to the resolution may lie a rounding error above it
    if width le 5e-14 * (1 + 1e-9)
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
      if (not 1) or (not usable_lo) or (not usable_hi)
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
        let leeway = 5e-14 / 2 * 2 ^ (cap - n) - width / 2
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
* trial constraint/D/setup_rising/fall_constraint/check/0.625/1#b$&t: q fall from clk rise, with D at x from the related edge
* The window follows x. Where the constrained ramp reaches beyond the related ramp and the room
* that the layout left, the edges from the related one on move later by what it needs before,
* the edges after it by what it needs after, and the window ends that much later.
let shift_before = -(-1) * x + 3.125e-10 - 0
let shift_before = (shift_before + abs(shift_before)) / 2
let shift_after = -1 * x + 3.125e-10 - 0
let shift_after = (shift_after + abs(shift_after)) / 2
let te = 1.724167e-09 + shift_before + -1 * x
let te0 = te - 8.33333e-10
let te1 = te + 8.33333e-10
* on the 1 fs grid of the other sources, since breakpoints a fraction of a femtosecond apart stop
* the transient
let te0 = floor(te0 * 1e15 + 0.5) / 1e15
let te1 = floor(te1 * 1e15 + 0.5) / 1e15
let tdc = te0 - 1e-12
* ngspice prints six digits, so the window ends on a whole picosecond
let stop = ceil((3.395e-09 + shift_before + shift_after) * 1e12) / 1e12
compose pwl_clk values 0 0 2e-11 0 3.6667e-11 1.8 6.11667e-10 1.8 6.28333e-10 0 0 0 0 1.8
let pwl_clk[10] = floor((1.203333e-09 + shift_before) * 1e15 + 0.5) / 1e15
let pwl_clk[12] = floor((2.245e-09 + shift_before) * 1e15 + 0.5) / 1e15
alter @vin_clk[pwl] = pwl_clk
compose pwl_d values 0 1.8 0 1.8 0 0 0 0
let pwl_d[2] = te0
let pwl_d[4] = te1
let pwl_d[6] = stop - 2.5e-12
alter @vin_d[pwl] = pwl_d
alter @vin_reset_b[pwl] = [ 0 1.8 ]
let end_at = stop - 5e-12
let td = 1.203333333e-09 + shift_before
echo "ebb begin constraint/D/setup_rising/fall_constraint/check/0.625/1#b$&t"
delete all
save v(clk) v(q)
tran 5e-12 $&stop
let s_picked = 1
let s_delay = -1
let s_level = -1
let s_hold = -1
let s_end = -1
* a transient that did not start from the picked state measures nothing
if s_picked
  meas tran s_delay trig v(clk) val=0.9 td=$&td rise=1 targ v(q) val=0.9 td=$&td fall=1
  meas tran s_level when v(q)=0.18 td=$&td fall=1
  if s_level gt 0
    meas tran s_hold max v(q) from=$&s_level to=$&stop
  end
  meas tran s_end find v(q) at=$&end_at
end
setplot const
let picked = tran1.s_picked
let delay = tran1.s_delay
let reached = tran1.s_level
let peak = tran1.s_hold
let final = tran1.s_end
destroy all
* a picked storage net off its rail at the operating point fails the point, since its transients
* would not start from the stored state that the case names
if picked eq 0
  let go = 0
  let code = 6
end
* once in its band the output must not fall back across half the swing, and it must end in the
* band; a coupling dip of a few millivolts just after the crossing is no failure
let ok1 = (delay gt 0) and (reached gt 0) and (final gt -0.5) and (peak le 0.9) and (final le 0.18)
let ok2 = ok1 and (delay le limit)
let usable = ok1
let f = delay - limit
let ok = ok2
if ok
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.625/1#b$&t kind=trial status=pass x=$&x delay=$&delay peak=$&peak"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.625/1#b$&t kind=trial status=fail x=$&x delay=$&delay peak=$&peak"
end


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
      if lo_known and (lo ge x - 2 * 1.6e-11)
        let phase = 2
      end
      if (most_fail2 gt lo) and (most_fail2 lt x) and (most_fail2 ge x - 2 * 1.6e-11)
        let lo = most_fail2
        let lo_known = 1
        let phase = 2
      end
      if phase eq 0
        let lo = x - 1.6e-11
        let lo_known = 0
        if lo lt 1.4893e-10
          let lo = 1.4893e-10
        end
      end
    else
      let lo = x
      let f_lo = f
      let usable_lo = usable
      let lo_known = 1
      let phase = 1
      if hi_known and (hi le x + 2 * 1.6e-11)
        let phase = 2
      end
      if (least_pass2 lt hi) and (least_pass2 gt x) and (least_pass2 le x + 2 * 1.6e-11)
        let hi = least_pass2
        let hi_known = 1
        let phase = 2
      end
      if phase eq 1
        let hi = x + 1.6e-11
        let hi_known = 0
        if hi gt 6.2893e-10
          let hi = 6.2893e-10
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
      if lo le 1.4893e-10
        let go = 0
        let code = 2
      end
      if go
        let reach = 2 * reach
        let lo = lo - reach
        if (lo lt 1.4893e-10) or (widened ge 3)
          let lo = 1.4893e-10
        end
        let widened = widened + 1
        * a failure that the point has already seen is a failing end that needs no trial
        if (most_fail2 ge lo) and (most_fail2 lt hi)
          let lo = most_fail2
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
      let reach = 1.6e-11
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
        if hi ge 6.2893e-10
          let go = 0
          let code = 3
        end
        if go
          let reach = 2 * reach
          let hi = hi + reach
          if (hi gt 6.2893e-10) or (widened ge 3)
            let hi = 6.2893e-10
          end
          let widened = widened + 1
          * a pass that the point has already seen is a passing end that needs no trial
          if (least_pass2 le hi) and (least_pass2 gt lo)
            let hi = least_pass2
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

  let second = hi
  let second_lo = lo
  let second_steps = n
end

* pass-fail, below the second criterion's solution
let first = second
let first_lo = second
let first_steps = 0
if go and 0
  * the trials so far bound pass-fail already: its least pass lies at or below the second
  * criterion's solution, and a failure above the warm failing end is a closer one
  let lo = -3.858333333e-09
  let lo_known = 0
  let hi = least_pass1
  let hi_known = 1
  if lo ge hi
    let lo = hi - 1.6e-11
  end
  if lo lt 1.4893e-10
    let lo = 1.4893e-10
  end
  if (most_fail1 ge lo) and (most_fail1 lt hi)
    let lo = most_fail1
    let lo_known = 1
  end
  let warm = 0
  let centre = 0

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
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.625/1 kind=result status=pass first_ps=$&first_ps first_fs=$&first_fs first_lo_ps=$&first_lo_ps first_lo_fs=$&first_lo_fs first_steps=$&first_steps second_ps=$&second_ps second_fs=$&second_fs second_lo_ps=$&second_lo_ps second_lo_fs=$&second_lo_fs second_steps=$&second_steps dref_ps=$&dref_ps dref_fs=$&dref_fs least_pass1_ps=$&least_pass1_ps least_pass1_fs=$&least_pass1_fs most_fail1_ps=$&most_fail1_ps most_fail1_fs=$&most_fail1_fs least_pass2_ps=$&least_pass2_ps least_pass2_fs=$&least_pass2_fs most_fail2_ps=$&most_fail2_ps most_fail2_fs=$&most_fail2_fs limited=0 limited_first=0"
else
  echo "ebb constraint/D/setup_rising/fall_constraint/check/0.625/1 kind=result status=fail code=$&code"
end
.endc
.end
