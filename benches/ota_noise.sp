ota_noise: input-referred noise of cvc_amp at 20 kHz, loaded as in ota_ac
* figures: vn_20k_nv out_cm_shift_mv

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
  echo ota_noise: the inductors do not close the DC loop, so this is no operating point
  quit 1
end
let outcm = 0
let outcm = (v(outp) + v(outn)) / 2
let common = v(vcm)
let out_cm_shift_mv = 1000 * abs(outcm - common)
echo out_cm_shift_mv = $&out_cm_shift_mv

* 2 kHz to 200 kHz at ten points a decade puts point 10 at 20 kHz
noise v(outp,outn) vdrive dec 10 2k 200k
setplot noise1
let density = 0
let density = inoise_spectrum
if length(density) ne 21
  echo ota_noise: the noise sweep is incomplete
  quit 1
end
let point = real(frequency[10])
if abs(point / 20e3 - 1) > 1e-6
  echo ota_noise: point 10 of the sweep is not at 20 kHz
  quit 1
end
let vn_20k_nv = density[10] * 1e9
echo vn_20k_nv = $&vn_20k_nv
quit 0
.endc
