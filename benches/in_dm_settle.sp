in_dm_settle: closed loop from power-up with 0.1 pA more into one input, the outputs after 1 s
* figures: outp_pos_v outn_pos_v outp_neg_v outn_neg_v out_dm_mv out_floor_v out_room_v settled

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

* 0.1 pA more into inp, of either sign
iextra 0 inp dc 0

* servo bias currents from the bias generator
ibiasn vdd nbias pwl(0 0 10u 20n)
ibiasp pbias 0 pwl(0 0 10u 1n)

* vntol and interp as in the in_start testbench; the trapezoidal method
* stopped with too small a step where the servo turns on with 0.1 pA out of inp
.option vntol=1m method=gear

.control
set num_threads=1

let outp_pos_v = 0
let outn_pos_v = 0
let outp_neg_v = 0
let outn_neg_v = 0
let settled = 1
let points = 0

* The supply ramps from every node at 0 V, as in the in_start testbench, with
* the extra current in place from the start. The output difference settles in
* a few times 2 CFB over the conductance of the differential DC path (3 ms at
* ss, -40 C), so the last 0.1 s of a 1 s run must move it by less than 1 mV.
foreach sign 1 -1
  let extra = 0.1p * $sign
  alter iextra dc = $&extra
  destroy all
  let points = 0
  tran 10u 1 0 100u uic
  let points = length(time)
  if points < 2
    echo in_dm_settle: no transient with sign $sign
    quit 1
  end
  let last = points - 1
  if abs(time[last] - 1) > 1u
    echo in_dm_settle: the transient with sign $sign stops short of 1 s
    quit 1
  end
  let difference = v(outp) - v(outn)
  let late = vecmin(time + 1e3 * (time lt 0.9))
  * one sample is picked by a mask, and its sign kept by adding both extremes
  let picked = (time eq late) * difference
  let moved = abs(difference[last] - vecmax(picked) - vecmin(picked))
  if moved > 1m
    let settled = 0
    echo in_dm_settle: the output difference still moves by $&moved V over the last 0.1 s with sign $sign
  end
  if $sign > 0
    let outp_pos_v = v(outp)[last]
    let outn_pos_v = v(outn)[last]
  else
    let outp_neg_v = v(outp)[last]
    let outn_neg_v = v(outn)[last]
  end
  op
end

let high = max(max(outp_pos_v, outn_pos_v), max(outp_neg_v, outn_neg_v))
let low = min(min(outp_pos_v, outn_pos_v), min(outp_neg_v, outn_neg_v))
let out_dm_mv = 1000 * max(abs(outp_pos_v - outn_pos_v), abs(outp_neg_v - outn_neg_v))
let out_floor_v = low
let out_room_v = {vdd} - high
echo outp_pos_v = $&outp_pos_v
echo outn_pos_v = $&outn_pos_v
echo outp_neg_v = $&outp_neg_v
echo outn_neg_v = $&outn_neg_v
echo out_dm_mv = $&out_dm_mv
echo out_floor_v = $&out_floor_v
echo out_room_v = $&out_room_v
echo settled = $&settled
quit 0
.endc

.end
