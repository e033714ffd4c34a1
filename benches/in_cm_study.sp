in_cm_study: input common mode of the input quad and the pseudo-resistors under gate leakage
* figures: in_cm_shift_mv in_dm_shift_mv rb_gohm gate_pa

vdd vdd 0 {vdd}
vss vss 0 0

* outputs and rotor
voutn outn 0 0.6
voutp outp 0 0.6
vrotor rotor 0 0

* input drive, common mode on cm and half the difference on half
vcm cm 0 0.6
vvcmref vcmref 0 0.6
vhalf half 0 0
einp inp cm half 0 1
einn inn cm half 0 -1

* sense sources, one for the gates and one for the chains of each input
vgatep gatep inp 0
vgaten gaten inn 0
vchainp chainp inp dc 0 ac 1
vchainn chainn inn dc 0 ac 1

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
xrb chainp outn chainn outp vcmref vss cvc_rb

.nodeset v(ref)=0.5 v(tail)=0.3 v(replica)=0.55

* The chain nodes of cvc_rb resolve to no better than ten millivolts at -40 C
* (see the rb_dc testbench), so vntol is raised as there.
.option vntol=100m

.control
set num_threads=1

* Newton alone, because gmin stepping can return wrong chain node voltages
optran 1 0 0 0 0 0

* state of the search, kept in the const plot
let vcm = 0.6
let common = vcm
let halfdiff = 0
let moved_cm = 1
let moved_dm = 1
let pass = 0
let root = 0
let stable = 0
let gate_pa = 0
let mirror_v = 0
let tail_v = 0

* The net current that the cells deliver into an input falls through zero
* where the input would settle. Common mode and difference are found in
* turn, three times each, from dc sweeps with the other held.
while pass < 6
  destroy all
  let on_common = 1 - pass + 2 * floor(pass / 2)
  if on_common > 0
    alter vhalf dc = $&halfdiff
    dc vcm 0.05 1.05 0.005
    let x = v(cm)
    let f = i(vgatep) + i(vchainp) + i(vgaten) + i(vchainn)
    * point 110 of the first sweep has both inputs at VCM
    if pass = 0
      if abs(x[110] - vcm) > 1u
        echo in_cm_study: sweep point 110 is not at VCM
        quit 1
      end
      let gate_pa = 1e12 * i(vgatep)[110]
    end
  else
    alter vcm dc = $&common
    dc vhalf -0.15 0.15 0.0025
    let x = v(half)
    let f = i(vgatep) + i(vchainp) - i(vgaten) - i(vchainn)
  end
  let points = length(x)
  if points < 2
    echo in_cm_study: no dc sweep in pass $&pass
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
    echo in_cm_study: $&stable stable crossings in pass $&pass
    quit 1
  end

  if on_common > 0
    let moved_cm = abs(root - common)
    let common = root
  else
    let moved_dm = abs(root - halfdiff)
    let halfdiff = root
  end
  let pass = pass + 1
end

if moved_cm > 1m | moved_dm > 1m
  echo in_cm_study: not settled, last moves $&moved_cm V and $&moved_dm V
  quit 1
end

* incremental Rb at the operating point
destroy all
alter vcm dc = $&common
alter vhalf dc = $&halfdiff
op
let mirror_v = v(mirror3)
let tail_v = v(tail)
ac lin 1 0.1 0.1
if length(frequency) < 1
  echo in_cm_study: no ac solution at the operating point
  quit 1
end
let gp = real(-i(vchainp))
let gn = real(-i(vchainn))
if gp <= 0 | gn <= 0
  echo in_cm_study: no positive conductance at the operating point
  quit 1
end

let inp_v = common + halfdiff
let inn_v = common - halfdiff
let in_cm_shift_mv = 1000 * max(abs(inp_v - vcm), abs(inn_v - vcm))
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
quit 0
.endc

.end
