in_start: inputs after a supply ramp from every node at 0 V
* figures: in_cm_200us_mv t_settle_ms settled inp_end_v inn_end_v

* supply, VCM, servo bias and testbench references ramp together over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vvcm vcm 0 pwl(0 0 10u 0.6)
vrotor rotor 0 0

* amplifier stand-in: a transconductance on inp - inn into 10 GOhm and 32 fF,
* a gain of 1e4 with its pole at 500 Hz (5 MHz of gain-bandwidth), then the
* outputs centred on VCM and bent smoothly onto rails 50 mV inside the supply.
* Each rail is kept at least 1 mV from VCM, so that the bend has room while the
* supply is low. The pole sits ahead of the bend, so an output cannot jump with
* the inputs, which stopped the run where the servo turns on.
.func bend(u, top, bottom) {u > 0 ? top * tanh(u / top) : bottom * tanh(u / bottom)}
gdiff 0 state inp inn 1u
rstate state 0 10g
cstate state 0 32f
boutp outp 0 v = v(vcm) + bend(0.5 * v(state), max(v(vdd) - 0.05 - v(vcm), 1m), max(v(vcm) - 0.05, 1m))
boutn outn 0 v = v(vcm) + bend(-0.5 * v(state), max(v(vdd) - 0.05 - v(vcm), 1m), max(v(vcm) - 0.05, 1m))
cloadp outp 0 2p
cloadn outn 0 2p

* sensor and feedback capacitors
c0p inp rotor 2.5p
c0n inn rotor 2.5p
cparp inp 0 2p
cparn inn 0 2p
cfbp inp outn 50f
cfbn inn outp 50f

* tail at 20 uA from an ideal reference
iref vdd ref pwl(0 0 10u 20u)
xref ref ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1
xtail tail ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1

* folding nodes and diode nodes as in the in_cm_study testbench
va vdd a pwl(0 0 10u 0.15)
vb vdd b pwl(0 0 10u 0.15)
ireplica replica 0 pwl(0 0 10u 5u)
xreplica replica replica vdd vdd sg13_lv_pmos w=16u l=5u ng=2 m=1
emirror3 mirror3 0 replica 0 1
emirror4 mirror4 0 replica 0 1

xquad inp inn a b mirror3 mirror4 tail vss rfc_quad
xrb inp outn inn outp vcm vss cvc_rb
xservo inp inn outn outp vcm nbias pbias vdd vss in_servo

* servo bias currents from the bias generator
ibiasn vdd nbias pwl(0 0 10u 20n)
ibiasp pbias 0 pwl(0 0 10u 1n)

* vntol is 1 mV: at 100 mV, as in the DC benches, the amplifier stand-in's
* gain of 1e4 turned the loose input nodes into volts at its outputs, and the
* step collapsed where the servo turns on; at 1 uV the chain nodes stopped it
* at tt and ff, -40 C. Option interp is left off because it gave inputs that
* rose several times too fast on an RC stand-in.
.option vntol=1m

.control
set num_threads=1

let points = 0
let last = 0

* Every node starts at 0 V. The run is 2 s long, because the servo of
* attempt 4 brings the inputs within 100 mV of VCM after about 1 s at
* ss, -40 C, and steps are at most 100 us.
tran 10u 2 0 100u uic
let points = length(time)
if points < 2
  echo in_start: no transient
  quit 1
end
let last = points - 1
if abs(time[last] - 2) > 1u
  echo in_start: the transient stops short of 2 s
  quit 1
end

let ramp = 10u
let band = 0.1
let distance_p = abs(v(inp) - v(vcm))
let distance_n = abs(v(inn) - v(vcm))
let distance = distance_p + (distance_n - distance_p) * (distance_n gt distance_p)
let mark = ramp + 200u
let t_before = vecmax(time * (time le mark))
let t_after = vecmin(time + 1e3 * (time le mark))
let d_before = vecmax((time eq t_before) * distance)
let d_after = vecmax((time eq t_after) * distance)
let distance_200us = d_before + (d_after - d_before) * (mark - t_before) / (t_after - t_before)
let in_cm_200us_mv = 1000 * distance_200us

* The inputs settle at the crossing of the band after the last sample outside
* it, found between that sample and the next.
let outside = (distance gt band) * (time ge ramp)
let t_out = vecmax(outside * time)
let settled = 1
let t_settle_ms = 0
if distance[last] > band
  let settled = 0
  let t_settle_ms = 1000 * (time[last] - ramp)
end
if settled > 0
  if t_out > 0
    let t_in = vecmin(time + 1e3 * (time le t_out))
    let d_out = vecmax((time eq t_out) * distance)
    let d_in = vecmax((time eq t_in) * distance)
    let t_cross = t_out + (t_in - t_out) * (d_out - band) / (d_out - d_in)
    let t_settle_ms = 1000 * (t_cross - ramp)
  end
end
let inp_end_v = v(inp)[last]
let inn_end_v = v(inn)[last]
echo in_cm_200us_mv = $&in_cm_200us_mv
echo t_settle_ms = $&t_settle_ms
echo settled = $&settled
echo inp_end_v = $&inp_end_v
echo inn_end_v = $&inn_end_v
quit 0
.endc

.end
