ref_start: bias_gen from every node at 0 V on supply ramps of 10 us and 1 ms

.param ramp=3m
vdd vdd 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
vss vss 0 0
vitest itest 0 dc 0.6
vota_tail ota_tail 0 dc 0.45
vcmfb_tail cmfb_tail 0 dc 0.45
vota_start ota_start 0 dc 0.6
vservo_nbias servo_nbias 0 dc 0.35
vservo_pbias servo_pbias 0 dc 0.6
xdut vdd vss vcm itest ota_tail ota_start cmfb_tail servo_nbias servo_pbias bias_gen

* Gear integration and a tight reltol: with the default trapezoidal rule the
* npn13G2 model stops on a timestep too small while the core turns on.
.option method=gear reltol=1e-4

.control
set num_threads=1

* The operating point is where itest settles at the end of a run of its own, a
* 3 ms ramp held for 2 ms more, with the integration settings above. ngspice's
* own operating point, Newton with gmin and source stepping and then its
* transient operating point, stops on the npn13G2 model of a core without a
* stable state. Figures are kept in variables, since each analysis has a plot
* of its own, and each is set to zero first, because ngspice goes on after a
* missing vector.
tran 1u 5m uic
let settled = 0
let settled = i(vitest)
if length(settled) < 2
  echo ref_start: no itest trace
  quit 1
end
let operating = settled[length(settled) - 1]
if operating <= 0
  echo ref_start: no itest at the operating point
  quit 1
end
set itest_op = "$&operating"

set started = 1
set held = 1
* a settled itest below the start threshold holds nothing
if operating < 1e-6
  set held = 0
end
set t_start_us = 0
set hold_error_pct = 0
foreach width 10e-6 1e-3
  alterparam ramp = $width
  reset
  let edge = 1e-6 + $width
  let settle = edge + 200e-6
  let finish = settle + 1.1e-3
  set ramp_end = "$&edge"
  set window = "$&settle"
  set stop = "$&finish"
  tran 1u $stop uic
  let it = 0
  let it = i(vitest)
  if length(it) < 2
    echo ref_start: no itest trace
    quit 1
  end

  * a start is itest above 1 uA within 200 us of the end of the ramp
  let early = time le $window
  let peak = vecmax(it * early)
  let first = vecmin(time + 1 * (it le 1e-6))
  if peak > 1e-6
    let delay = 1e6 * max(first - $ramp_end, 0)
  else
    set started = 0
    let delay = 1e6 * ($stop - $ramp_end)
  end
  let slowest = max($t_start_us, delay)
  set t_start_us = "$&slowest"

  * held: within 10 % of the operating point from then to the end of the run
  let late = time ge $window
  let high = vecmax(it * late)
  let low = vecmin(it * late + 1 * (1 - late))
  let deviation = 100 * max(abs(high - $itest_op), abs(low - $itest_op)) / $itest_op
  let worst = max($hold_error_pct, deviation)
  set hold_error_pct = "$&worst"
  if deviation > 10
    set held = 0
  end
end

echo started = $started
echo held = $held
echo t_start_us = $t_start_us
echo hold_error_pct = $hold_error_pct
quit 0
.endc

.end
