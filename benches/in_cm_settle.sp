in_cm_settle: input common mode of the input quad and the pseudo-resistors from a floating transient
* figures: inp_v inn_v in_cm_shift_mv

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.6

* outputs and rotor
voutn outn 0 0.6
voutp outp 0 0.6
vrotor rotor 0 0

* sensor
c0p inp rotor 2.5p
c0n inn rotor 2.5p
cparp inp 0 2p
cparn inn 0 2p

* tail at 20 uA from an ideal reference
iref vdd ref 20u
xref ref ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1
xtail tail ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1

* folding nodes at vdd less the 0.15 V share of M3a in the top headroom
va vdd a dc 0.15
vb vdd b dc 0.15

* diode nodes at vdd less the Vsg of a replica of M3b at 5 uA
ireplica replica 0 5u
xreplica replica replica vdd vdd sg13_lv_pmos w=16u l=5u ng=2 m=1
emirror3 mirror3 0 replica 0 1
emirror4 mirror4 0 replica 0 1

xquad inp inn a b mirror3 mirror4 tail vss rfc_quad
xrb inp outn inn outp vcm vss cvc_rb

.nodeset v(ref)=0.5 v(tail)=0.3 v(replica)=0.55
.ic v(inp)=0.6 v(inn)=0.6

* The chain nodes of cvc_rb resolve to no better than ten millivolts at -40 C
* (see the rb_dc testbench), so vntol is raised as there.
.option vntol=100m

.control
set num_threads=1
optran 1 0 0 0 0 0

* Both inputs start at VCM. The slowest time constant found, at ss, -40 C,
* is about 1 s, so 40 s is taken as settled when the last 10 s move less
* than 1 mV.
tran 10m 40
if length(time) < 2
  echo in_cm_settle: no transient solution
  quit 1
end
meas tran inp_late find v(inp) at=30
meas tran inn_late find v(inn) at=30
meas tran inp_end find v(inp) at=40
meas tran inn_end find v(inn) at=40
if abs(inp_end - inp_late) > 1m | abs(inn_end - inn_late) > 1m
  echo in_cm_settle: inputs still moving after 30 s
  quit 1
end

let vcm = 0.6
let inp_v = inp_end
let inn_v = inn_end
let in_cm_shift_mv = 1000 * max(abs(inp_v - vcm), abs(inn_v - vcm))
echo inp_v = $&inp_v
echo inn_v = $&inn_v
echo in_cm_shift_mv = $&in_cm_shift_mv
quit 0
.endc

.end
