cvc_servo: step of 10 pA into both inputs of the closed CVC, then into inp alone
* figures: settled overshoot_pct move_mv dm_settled dm_overshoot_pct dm_move_mv in_cm_mv out_cm_mv

vdd vdd 0 dc {vdd}
vss vss 0 0
xdut vdd vss inp inn outp outn cvc

* sensor model with the rotor at DC
c0p inp rotorp 2.5p
c0n inn rotorn 2.5p
vrotorp rotorp 0 dc 0
vrotorn rotorn 0 dc 0
cparp inp 0 2p
cparn inn 0 2p

* loads
clp outp 0 2p
cln outn 0 2p

* 10 pA into both inputs from 400 ms on, into inp alone from 700 ms on
istepp 0 inp dc 0 pwl(0 0 400m 0 400.001m 10p)
istepn 0 inn dc 0 pwl(0 0 400m 0 400.001m 10p 700m 10p 700.001m 0)

* The time step is set by the charge on the input and load capacitors, which
* hides a ringing of tens of microvolts, so it strode 40 us to 80 us through
* the response of the servo sinks. These edges force a time point every 20 us
* for 5 ms after each step.
vgrid grid 0 pulse(0 1 400m 20u 20u 20u 80u 63)
rgrid grid 0 1k
vgridrelease gridrelease 0 pulse(0 1 700m 20u 20u 20u 80u 63)
rgridrelease gridrelease 0 1k

* gmin is 1e-20 S, because the default 1e-12 S across every junction moves
* the picoamperes of the servo (at tt the step then moved the common mode by
* 0.05 mV instead of 43 mV). vntol is 1 mV as in the in_dm_settle testbench,
* and abstol is left at 1 pA: at 10 fA the transient stopped at ss, -40 C.
.nodeset v(inp)=0.55 v(inn)=0.55 v(xdut.pbias)={vdd - 0.25}
.option vntol=1m gmin=1e-20 method=gear

.control
set num_threads=1

* Newton often misses the operating point, at -40 C in every run seen, and
* ngspice then falls back to 1 ms from power-up. The inputs leave that state
* at the picoamperes that leak into them (for up to 162 ms, at ss_cold_low),
* so the first step waits for 400 ms, and each figure starts from the state
* just before its step.
optran 1 1 1 1u 1m 10u

* The common mode settled within 27 ms at every corner run, the longest at tt,
* where 10 pA slews the inputs across the 43 mV between the pull-up and the
* sink edges of the servo. The step into inp alone exceeds what the
* differential DC path can return, so the output difference runs out to
* about 1 V at tt and -40 C and settles on the pseudo-resistors, within 1 %
* after at most 110 ms (ss_cold_low). Each step therefore gets 300 ms.
let settle = 400m
let window = 300m
let release = settle + window
let stop = release + window

* On a small move the limits of 10 % and 1 % fall to the numerical noise of
* the run (up to 1 uV at rest on the inputs, up to 0.3 mV on the output
* difference), so the overshoot and the last tenth are judged against
* the larger of the limit and a floor: 5 uV on the inputs, 1 mV on the output
* difference. The percentages stay those of the move. A move under a fifth of
* the floor counts as no move.
let floor = 5u
let dm_floor = 1m
let settled = 0
let dm_settled = 0

* The step into inp alone is made by releasing that of inn, in the same
* run, because a second run from the operating point stopped in the HBTs
* of the bias generator at three of the -40 C corners.
let points = 0
tran 10u 1 0 300u
let points = length(time)
if points < 2
  echo cvc_servo: no transient
  quit 1
end
let last = points - 1
if abs(time[last] - stop) > 1u
  echo cvc_servo: the transient stops short
  quit 1
end

* common mode, both inputs stepped
let common = (v(inp) + v(inn)) / 2
let outputs = (v(outp) + v(outn)) / 2
let reference = v(xdut.vcm)
let pbias = v(xdut.pbias)

* one sample picked by a mask, its sign kept by adding both extremes
let picked = time eq vecmax(time * (time le settle))
let start = vecmax(picked * common) + vecmin(picked * common)
let in_cm_mv = 1000 * (start - vecmax(picked * reference))
let out_cm_mv = 1000 * (vecmax(picked * outputs) - vecmax(picked * reference))
* the supply from its own node, since signoff sets {vdd} in the netlist only
if vecmax(picked * pbias) > vecmax(picked * v(vdd))
  echo cvc_servo: pbias sits above vdd so the operating point is false
  quit 1
end

let picked = time eq vecmax(time * (time le release))
let final = vecmax(picked * common) + vecmin(picked * common)
let move = final - start
if abs(move) < 0.2 * floor
  echo cvc_servo: the input common mode does not move with the step
  quit 1
end
if move < 0
  echo cvc_servo: the input common mode falls with current into the inputs
  quit 1
end
let rest = (time ge settle - 0.1 * window) * (time le settle)
let drift = vecmax(common - 1e3 * (1 - rest)) - vecmin(common + 1e3 * (1 - rest))
if drift >= max(0.01 * move, floor)
  echo cvc_servo: the input common mode still moves by $&drift V before the step
  quit 1
end

let after = (time ge settle) * (time le release)
let late = (time ge release - 0.1 * window) * (time le release)
let excess = max(vecmax(common - 1e3 * (1 - after)) - final, 0)
let moving = vecmax(common - 1e3 * (1 - late)) - vecmin(common + 1e3 * (1 - late))
let overshoot_pct = 100 * excess / move
let move_mv = 1000 * move
if excess <= max(0.1 * move, floor)
  if moving < max(0.01 * move, floor)
    let settled = 1
  end
end

* output difference, inp alone stepped
let difference = v(outp) - v(outn)
let picked = time eq vecmax(time * (time le release))
let dm_start = vecmax(picked * difference) + vecmin(picked * difference)
let dm_move = difference[last] - dm_start
if abs(dm_move) < 0.2 * dm_floor
  echo cvc_servo: the output difference does not move with the step into inp
  quit 1
end
if dm_move < 0
  echo cvc_servo: the output difference falls with current into inp
  quit 1
end
let rest = (time ge release - 0.1 * window) * (time le release)
let drift = vecmax(difference - 1e3 * (1 - rest)) - vecmin(difference + 1e3 * (1 - rest))
if drift >= max(0.01 * dm_move, dm_floor)
  echo cvc_servo: the output difference still moves by $&drift V before the step into inp
  quit 1
end

let after = time ge release
let late = time ge stop - 0.1 * window
let excess = max(vecmax(difference - 1e3 * (1 - after)) - difference[last], 0)
let moving = vecmax(difference - 1e3 * (1 - late)) - vecmin(difference + 1e3 * (1 - late))
let dm_overshoot_pct = 100 * excess / dm_move
let dm_move_mv = 1000 * dm_move
if moving < max(0.01 * dm_move, dm_floor)
  let dm_settled = 1
end

echo settled = $&settled
echo overshoot_pct = $&overshoot_pct
echo move_mv = $&move_mv
echo dm_settled = $&dm_settled
echo dm_overshoot_pct = $&dm_overshoot_pct
echo dm_move_mv = $&dm_move_mv
echo in_cm_mv = $&in_cm_mv
echo out_cm_mv = $&out_cm_mv
quit 0
.endc

.end
