ota_ac: open-loop gain of cvc_amp with CL and the feedback network's 50 fF on each output
* figures: a0_20k_db a0_20k_phase_deg ugf_mhz idd_ua out_cm_shift_mv gate_inp_pa gate_inn_pa

vdd vdd 0 dc {vdd}
vss vss 0 0
xdut vdd vss inp inn outp outn cmfb cmfb nbias pbias vcm itest cvc_amp
vnbias nbias 0 dc 0.35
vpbias pbias 0 dc 0.6
vitest itest 0 dc 0.6

* DC loop closed from each output to the opposite input, open above a few uHz, with the
* input common mode held at vcm as in_servo holds it in cvc; vcm is copied first, because
* Newton's steps through the inductors pull the bias generator's vcm away otherwise
ecopy copy 0 vcm 0 1
efbp fbp copy outp outn 0.5
efbn fbn copy outn outp 0.5
lfbp fbp inn 1e9
lfbn fbn inp 1e9
cinp inp drivep 1
cinn inn driven 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5
vdrive drive 0 dc 0 ac 1

* loads
clp outp 0 2.05p
cln outn 0 2.05p

* Newton from 0 V stops at some mismatch samples on the bias generator's npn13G2 self-heating limit,
* and the transient fallback then holds the inputs on their inductors, so the outputs, vcm and cmfb
* start near their operating point and the run stops where the inductors do not close the DC loop
.nodeset v(outp)=0.6 v(outn)=0.6 v(vcm)=0.6 v(cmfb)=0.3

.control
set num_threads=1
op
let loop_error = 1
let loop_error = max(abs(v(inp) - v(fbn)), abs(v(inn) - v(fbp)))
if loop_error > 1e-6
  echo ota_ac: the inductors do not close the DC loop, so this is no operating point
  quit 1
end
let outcm = 0
let outcm = (v(outp) + v(outn)) / 2
let common = v(vcm)
let idd_ua = -1e6 * i(vdd)
echo idd_ua = $&idd_ua
let out_cm_shift_mv = 1000 * abs(outcm - common)
echo out_cm_shift_mv = $&out_cm_shift_mv

* the gate current of inp and of inn comes through its inductor
let gate_inp_pa = 1e12 * i(lfbn)
let gate_inn_pa = 1e12 * i(lfbp)
echo gate_inp_pa = $&gate_inp_pa
echo gate_inn_pa = $&gate_inn_pa

ac dec 50 100 1g
let gain = 0
let gain = v(outp) - v(outn)
let magnitude = abs(gain)
let decibel = db(gain)
let phase = cph(gain)
meas ac a0_20k_db find decibel at=20k
meas ac phase_20k find phase at=20k
meas ac ugf when magnitude=1 fall=1
let a0_20k_phase_deg = phase_20k * 180 / pi
* a lead at 20 kHz means positive feedback through the inductors, so the sense is wrong
if a0_20k_phase_deg > 0
  echo ota_ac: the outputs follow the opposite input so the sense of the amplifier is wrong
  quit 1
end
let ugf_mhz = ugf / 1e6
echo a0_20k_phase_deg = $&a0_20k_phase_deg
echo ugf_mhz = $&ugf_mhz
quit 0
.endc
