Leoset shortest supply dip that asserts reset

.include whole.spice

* Power up, release, then 1.8 V to 1.30 V and back with 1 us edges, held at 1.30 V for hold.
* A hold of zero is run as 1 ns, because the source needs rising time points.
.param hold=0
vsup sup 0 PWL(0 0 20u 1.8 150u 1.8 151u 1.30 {151u+max(hold,1n)} 1.30 {152u+max(hold,1n)} 1.8 180u 1.8)
ren sup en 10k
vsclk sclk_drive 0 0
vsdin sdin_drive 0 0
vload load_drive 0 0

.save v(vdd) v(rst_n) i(vmon) v(xdut.above) v(xdut.ok)

.control
set wr_singlescale
set wr_vecnames

* Bracket of the hold, -1 until found: low leaves reset released, high asserts it
let low = -1
let high = -1
let hold_now = 0
let widest = 8e-6
let resolution = 20e-9
let runs = 0
let failed = 0

while runs < 16
  alterparam hold = $&hold_now
  reset
  tran 10n 180u 0 200n
  let runs = runs + 1

  * Check the release and the supply current before the dip
  meas tran rst_before find v(rst_n) at=149u
  meas tran vdd_before find v(vdd) at=149u
  meas tran idd_before avg i(vmon) from=100u to=149u
  if rst_before < 0.9 * vdd_before
    echo Error: reset was not released before the dip of $&hold_now s
    let failed = 1
    break
  end
  if idd_before < 1e-6 or idd_before > 30e-6
    echo Error: the monitor draws $&idd_before A before the dip: a false operating point
    let failed = 1
    break
  end

  * Keep the run as asserting or clear: rst_n below 10% of the supply
  let margin = v(rst_n) - 0.1 * v(vdd)
  meas tran margin_low min margin from=150u to=180u
  let imon = i(vmon)
  let above = v(xdut.above)
  let ok = v(xdut.ok)
  if margin_low < 0
    let high = hold_now
    wrdata wave_assert.txt vdd rst_n imon above ok
    echo dip_start 150e-6 > checks_assert.txt
    echo hold $&hold_now >> checks_assert.txt
  else
    let low = hold_now
    wrdata wave_clear.txt vdd rst_n imon above ok
    echo dip_start 150e-6 > checks_clear.txt
    echo hold $&hold_now >> checks_clear.txt
  end

  * Pick the next hold: stop where no hold is needed, widen until one asserts, then halve
  if high = 0
    break
  end
  if high < 0
    if hold_now = 0
      let hold_now = 1e-6
    else
      let hold_now = 2 * hold_now
    end
    if hold_now > widest
      echo Error: no dip up to $&widest s asserts reset
      let failed = 1
      break
    end
  else
    if high - low <= resolution
      break
    end
    let hold_now = (low + high) / 2
  end
end

* Print the holds in us, the clear one only where a hold was needed
if failed = 0
  if high < 0 or (low >= 0 and high - low > resolution)
    echo Error: the search ended after $&runs runs without closing on a hold
  else
    let dip_min_us = high * 1e6
    let dip_runs = runs
    print dip_min_us dip_runs
    if low >= 0
      let dip_clear_us = low * 1e6
      print dip_clear_us
    end
  end
end
.endc
.end
