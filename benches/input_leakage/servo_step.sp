servo_step: common-mode step response of the servo with the inputs floating
* figures: step_mv overshoot_pct

vdd vdd 0 {vdd}
vss vss 0 0

* outputs at VCM, the AC ground of each CFB and Rb
voutn outn 0 0.6
voutp outp 0 0.6
vvcm vcm 0 0.6

* rotor, driven in antiphase for the input-referred gain
vrotorp rotorp 0 dc 0 ac 0.5
erotorn rotorn 0 rotorp 0 -1

* sensor and feedback capacitors on each input
c0p inp rotorp 2.5p
c0n inn rotorn 2.5p
cparp inp 0 2p
cparn inn 0 2p
cfbp inp outn 50f
cfbn inn outp 50f

* tail at 20 uA from an ideal reference
iref vdd ref 20u
xref ref ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1
xtail tail ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1

* folding nodes and diode nodes as in the in_cm_study testbench
va vdd a dc 0.15
vb vdd b dc 0.15
ireplica replica 0 5u
xreplica replica replica vdd vdd sg13_lv_pmos w=16u l=5u ng=2 m=1
emirror3 mirror3 0 replica 0 1
emirror4 mirror4 0 replica 0 1

xquad inp inn a b mirror3 mirror4 tail vss rfc_quad
xrb inp outn inn outp vcm vss cvc_rb
xservo inp inn outn outp vcm nbias pbias vdd vss in_servo

* 10 pA more into each input from 1 us on
istepp 0 inp pwl(0 0 1u 0 1.001u 10p)
istepn 0 inn pwl(0 0 1u 0 1.001u 10p)

* servo bias currents from the bias generator
ibiasn vdd nbias 20n
ibiasp pbias 0 1n

.nodeset v(ref)=0.5 v(tail)=0.3 v(replica)=0.55 v(inp)=0.6 v(inn)=0.6 v(pbias)=0.8

.control
set num_threads=1

tran 2u 10m
if length(time) < 2
  echo servo_step: no transient
  quit 1
end
let cm = (v(inp) + v(inn)) / 2
meas tran start find cm at=0.9u
meas tran peak max cm from=1u to=10m
meas tran trough min cm from=1u to=10m
meas tran final find cm at=10m

* a step that has not settled by the end of the run, or one that falls first, is a failure
meas tran late find cm at=9m
let step = final - start
if step <= 0 | trough < start - 1u
  echo servo_step: the common mode does not rise with the step
  quit 1
end
if abs(final - late) > 0.01 * step
  echo servo_step: not settled at 10 ms
  quit 1
end
let step_mv = 1000 * step
let overshoot_pct = 100 * (peak - final) / step
echo step_mv = $&step_mv
echo overshoot_pct = $&overshoot_pct
quit 0
.endc

.end
