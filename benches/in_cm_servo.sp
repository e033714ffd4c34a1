in_cm_servo: input common mode with a common-mode servo under gate leakage
* figures: in_cm_shift_mv in_dm_shift_mv rb_gohm gate_pa servo_p_pa servo_n_pa servo_fa gate_fa chain_fa
* figures: balance_pa servo_up_na servo_down_na

vdd vdd 0 {vdd}
vss vss 0 0

* outputs and rotor
voutn outn 0 0.6
voutp outp 0 0.6
vrotor rotor 0 0

* servo reference
vvcm vcm 0 0.6

* input drive, common mode on cm and half the difference on half
vcommon cm 0 0.6
vhalf half 0 0
einp inp cm half 0 1
einn inn cm half 0 -1

* sense sources, one for the gates and one for the chains of each input
vgatep gatep inp 0
vgaten gaten inn 0
vchainp chainp inp dc 0 ac 1
vchainn chainn inn dc 0 ac 1
vservop servop inp 0
vservon servon inn 0

* sensor
c0p chainp rotor 2.5p
c0n chainn rotor 2.5p
cparp chainp 0 2p
cparn chainn 0 2p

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

xquad gatep gaten a b mirror3 mirror4 tail vss rfc_quad
xrb chainp outn chainn outp vcm vss cvc_rb
xservo servop servon outn outp vcm nbias pbias vdd vss in_servo

* servo bias currents from the bias generator
ibiasn vdd nbias 20n
ibiasp pbias 0 1n

* sense currents at 1 V/A, for the noise of each cell into the held inputs.
* A larger gain turns femtoamperes on the chains into millivolts on these
* nodes, which Newton then cannot settle to vntol.
hservop servocp 0 vservop 1
hservon servocn 0 vservon 1
hgatep gatecp 0 vgatep 1
hgaten gatecn 0 vgaten 1
hchainp chaincp 0 vchainp 1
hchainn chaincn 0 vchainn 1

.nodeset v(ref)=0.5 v(tail)=0.3 v(replica)=0.55 v(pbias)=0.8

* Newton alone settles every corner of the cells of attempt 4 with vntol
* 70 mV and abstol 1e-14 A, and no tighter pair was found. At ss, -40 C the
* chain nodes of cvc_rb do not settle to a smaller vntol, and below 1e-14 A
* the kit's gate resistors keep the chain nodes from meeting abstol (see the
* rb_dc testbench). At 125 C the figures do not move from vntol 1 uV to 70 mV.
* The default gmin of 1e-12 S would put 2.4 pA on every well.
.option vntol=70m abstol=1e-14 gmin=1e-20

.control
set num_threads=1

* Newton alone, because gmin stepping can return wrong chain node voltages
optran 1 0 0 0 0 0

* state of the search, kept in the const plot
let reference = 0.6
let common = reference
let halfdiff = 0
let moved_cm = 1
let moved_dm = 1
let pass = 0
let root = 0
let stable = 0
let gate_pa = 0
let mirror_v = 0
let tail_v = 0
let servo_p_pa = 0
let servo_n_pa = 0
let servo_fa = 0
let gate_fa = 0
let chain_fa = 0
let servo_up_na = 0
let servo_down_na = 0
let balance_pa = 0
let net_p = 0
let net_n = 0
let limit_p = 0
let limit_n = 0

* The net current that the cells deliver into an input falls through zero
* where the input would settle. Common mode and difference are found in
* turn, ten times each, from dc sweeps with the other held. Under mismatch the
* servo ties the two together, and three passes each do not settle. Two more
* passes each then sweep 10 mV around the root in steps of 50 uV, because the
* servo current bends within one coarse step, and at ff, 125 C the coarse root
* left 35 pA unbalanced at the inputs. A servo that pulls both ways moves
* nanoamperes for a millivolt of common mode, so two last passes sweep the
* common mode alone over 40 uV in steps of 1 uV.
while pass < 26
  destroy all
  let on_common = 1 - pass + 2 * floor(pass / 2)
  if pass >= 24
    let on_common = 1
  end
  let low = 0
  let high = 0
  if on_common > 0
    alter vhalf dc = $&halfdiff
    if pass < 20
      dc vcommon 0.05 1.05 0.005
    end
    if pass >= 20 & pass < 24
      let low = common - 0.005
      let high = common + 0.005
      dc vcommon $&low $&high 0.00005
    end
    if pass >= 24
      let low = common - 0.00002
      let high = common + 0.00002
      dc vcommon $&low $&high 0.000001
    end
    let x = v(cm)
    let f = i(vgatep) + i(vchainp) + i(vservop) + i(vgaten) + i(vchainn) + i(vservon)
    let points = 0
    let points = length(x)
    * points 100, 110 and 120 of the first sweep have both inputs 50 mV
    * below VCM, at VCM and 50 mV above
    if pass = 0
      if points < 201
        echo in_cm_servo: the first sweep stopped short of its 201 points
        quit 1
      end
      if abs(x[110] - reference) > 1u | abs(x[100] - reference + 0.05) > 1u | abs(x[120] - reference - 0.05) > 1u
        echo in_cm_servo: sweep points 100 110 and 120 are not at 50 mV below VCM and at VCM and 50 mV above
        quit 1
      end
      let gate_pa = 1e12 * i(vgatep)[110]
      let servo_up_na = 1e9 * i(vservop)[100]
      let servo_down_na = 1e9 * i(vservop)[120]
    end
  else
    alter vcommon dc = $&common
    * Newton alone fails from a difference of 0.15 V at ff, 125 C, and from
    * 0.05 V in a mismatch sample at ss, -40 C, where the servo's sense pairs
    * are driven hard apart, so the difference is swept over 60 mV in all. A
    * root outside fails the run.
    if pass < 20
      dc vhalf -0.03 0.03 0.0025
    else
      let low = halfdiff - 0.005
      let high = halfdiff + 0.005
      dc vhalf $&low $&high 0.00005
    end
    let x = v(half)
    let f = i(vgatep) + i(vchainp) + i(vservop) - i(vgaten) - i(vchainn) - i(vservon)
  end
  let points = length(x)
  if points < 2
    echo in_cm_servo: no dc sweep in pass $&pass
    quit 1
  end

  let stable = 0
  let k = 0
  while k < points - 1
    let fa = f[k]
    let fb = f[k + 1]
    if fa > 0 & fb <= 0
      let stable = stable + 1
      let root = x[k] + (x[k + 1] - x[k]) * fa / (fa - fb)
    end
    let k = k + 1
  end
  if stable <> 1
    echo in_cm_servo: $&stable stable crossings in pass $&pass
    quit 1
  end

  if on_common > 0
    let moved_cm = abs(root - common)
    let common = root
  else
    let moved_dm = abs(root - halfdiff)
    let halfdiff = root
  end

  * At -40 C the chain nodes resolve to about ten millivolts, which moves the
  * common root by up to 3 mV from pass to pass, so 5 mV over the last coarse
  * passes counts as settled.
  if pass = 19
    if moved_cm > 5m | moved_dm > 5m
      echo in_cm_servo: not settled, last moves $&moved_cm V and $&moved_dm V
      quit 1
    end
  end
  let pass = pass + 1
end

* incremental Rb at the operating point
destroy all
alter vcommon dc = $&common
alter vhalf dc = $&halfdiff
op
let solved = 0
let solved = length(v(cm))
if solved < 1
  echo in_cm_servo: no operating point at the settled inputs
  quit 1
end

* The currents into each settled input must cancel to 1 % of the largest of
* them, or to 10 fA, or the tolerances hide a current.
let net_p = i(vgatep) + i(vchainp) + i(vservop)
let net_n = i(vgaten) + i(vchainn) + i(vservon)
let limit_p = max(0.01 * max(abs(i(vgatep)), max(abs(i(vchainp)), abs(i(vservop)))), 1e-14)
let limit_n = max(0.01 * max(abs(i(vgaten)), max(abs(i(vchainn)), abs(i(vservon)))), 1e-14)
let balance_pa = 1e12 * max(abs(net_p), abs(net_n))
if abs(net_p) > limit_p | abs(net_n) > limit_n
  echo in_cm_servo: the currents do not balance with $&net_p A into inp against $&limit_p A and $&net_n A into inn against $&limit_n A
  quit 1
end
let mirror_v = v(mirror3)
let tail_v = v(tail)
let servo_p_pa = 1e12 * i(vservop)
let servo_n_pa = 1e12 * i(vservon)

* differential noise current of each cell at 20 kHz, in fA/sqrt(Hz)
noise v(servocp, servocn) vchainp lin 1 20k 20k
let servo_fa = 1e15 * mean(onoise_spectrum)
noise v(gatecp, gatecn) vchainp lin 1 20k 20k
let gate_fa = 1e15 * mean(onoise_spectrum)
noise v(chaincp, chaincn) vchainp lin 1 20k 20k
let chain_fa = 1e15 * mean(onoise_spectrum)
ac lin 1 0.1 0.1
if length(frequency) < 1
  echo in_cm_servo: no ac solution at the operating point
  quit 1
end
let gp = real(-i(vchainp))
let gn = real(-i(vchainn))
if gp <= 0 | gn <= 0
  echo in_cm_servo: no positive conductance at the operating point
  quit 1
end

let inp_v = common + halfdiff
let inn_v = common - halfdiff
let in_cm_shift_mv = 1000 * max(abs(inp_v - reference), abs(inn_v - reference))
let in_dm_shift_mv = 2000 * abs(halfdiff)
let rb_gohm = 1e-9 / max(gp, gn)
echo inp_v = $&inp_v
echo inn_v = $&inn_v
echo in_cm_shift_mv = $&in_cm_shift_mv
echo in_dm_shift_mv = $&in_dm_shift_mv
echo rb_gohm = $&rb_gohm
echo gate_pa = $&gate_pa
echo mirror_v = $&mirror_v
echo tail_v = $&tail_v
echo servo_p_pa = $&servo_p_pa
echo servo_n_pa = $&servo_n_pa
echo servo_fa = $&servo_fa
echo gate_fa = $&gate_fa
echo chain_fa = $&chain_fa
echo balance_pa = $&balance_pa
echo servo_up_na = $&servo_up_na
echo servo_down_na = $&servo_down_na
quit 0
.endc

.end
