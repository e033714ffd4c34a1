cm_loop: phase margin of the common-mode loop of the assembled CVC, and its output common-mode response against the cvc cell
* figures: pm_deg fc_khz match_db in_cm_shift_mv out_cm_shift_mv cvc_in_cm_shift_mv cvc_out_cm_shift_mv

vdd vdd 0 dc {vdd}
vss vss 0 0
vrotor rotor 0 0

* assembled loop, wired as in cvc but for the strap
xamp vdd vss inp inn outp outn cmfbout cmfbin nbias pbias vcm itest cvc_amp
xcfb inp outn inn outp vss cvc_cfb
xrb inp outn inn outp vcm vss cvc_rb
xservo inp inn outn outp vcm nbias pbias vdd vss in_servo
c0p inp rotor 2.5p
c0n inn rotor 2.5p
cparp inp 0 2p
cparn inn 0 2p
clp outp 0 2p
cln outn 0 2p

* Tian probe in the strap: a series voltage from probev and a shunt current
* from probei into cmfb_out
vprobev probev 0 dc 0 ac 0
vprobei probei 0 dc 0 ac 0
eprobe cmfbout cmfbin probev 0 1
gprobe 0 cmfbout probei 0 1

* cvc cell in its own sensor model
xcvc vdd vss cinp cinn coutp coutn cvc
c0cp cinp rotor 2.5p
c0cn cinn rotor 2.5p
cparcp cinp 0 2p
cparcn cinn 0 2p
clcp coutp 0 2p
clcn coutn 0 2p

* equal currents from inject into both outputs of each copy
vinject inject 0 dc 0 ac 0
ginjectp 0 outp inject 0 1
ginjectn 0 outn inject 0 1
ginjectcp 0 coutp inject 0 1
ginjectcn 0 coutn inject 0 1

* operating point as in the cvc_loop testbench
.option gmin=1e-20 vntol=1m method=gear reltol=1e-4 keepopinfo
.ic v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.ic v(cinp)={vdd/2} v(cinn)={vdd/2} v(coutp)={vdd/2} v(coutn)={vdd/2}

.control
set num_threads=1
optran 0 0 0 200n 2m 0

* voltage injection
alter vprobev acmag = 1
ac dec 100 1k 1g
* operating point kept by the run, against the VCM of the assembly
set voltage_run = $curplot
setplot previous
let in_cm_shift_mv = -1
let in_cm_shift_mv = 1000 * max(abs(v(inp) - v(vcm)), abs(v(inn) - v(vcm)))
if in_cm_shift_mv < 0
  echo cm_loop: no operating point
  quit 1
end
let out_cm_shift_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let cvc_in_cm_shift_mv = 1000 * max(abs(v(cinp) - v(vcm)), abs(v(cinn) - v(vcm)))
let cvc_out_cm_shift_mv = 1000 * abs((v(coutp) + v(coutn)) / 2 - v(vcm))
let pbias_room = v(vdd) - v(pbias)
echo in_cm_shift_mv = $&in_cm_shift_mv
echo out_cm_shift_mv = $&out_cm_shift_mv
echo cvc_in_cm_shift_mv = $&cvc_in_cm_shift_mv
echo cvc_out_cm_shift_mv = $&cvc_out_cm_shift_mv
if pbias_room < 0
  echo cm_loop: pbias sits above vdd in the false state of the servo bias
  quit 1
end
if max(max(in_cm_shift_mv, cvc_in_cm_shift_mv), max(out_cm_shift_mv, cvc_out_cm_shift_mv)) > 100
  echo cm_loop: an input or the output common mode is more than 100 mV from VCM so the operating point is not that of the CVC
  quit 1
end
setplot $voltage_run
let tv = 0
let tv = -v(cmfbout) / v(cmfbin)
if length(tv) < 2
  echo cm_loop: the voltage injection gave no loop trace
  quit 1
end

* current injection; ib flows from cmfb_out into cmfb_in
alter vprobev acmag = 0
alter vprobei acmag = 1
ac dec 100 1k 1g
let ib = 0
let ib = i(eprobe)
if length(ib) < 2
  echo cm_loop: the current injection gave no loop trace
  quit 1
end
let ti = (1 - ib) / ib

* loop gain from both injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = {$voltage_run}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let magnitude = abs(loop)
let phase = 180 * cph(loop) / pi

* negative feedback is positive real at the first point, 1 kHz
if real(loop[0]) <= 0
  echo cm_loop: the loop gain is not positive at 1 kHz so the feedback is positive
  quit 1
end
meas ac magnitude_20k find magnitude at=20k
if magnitude_20k <= 1
  echo cm_loop: the loop gain is below 1 at 20 kHz so there is no crossover above it
  quit 1
end
let fc = -1
meas ac fc when magnitude=1 fall=1 from=20k
if fc < 0
  echo cm_loop: no crossover between 20 kHz and 1 GHz
  quit 1
end
meas ac phase_fc find phase at=fc
let pm_deg = 180 + phase_fc
let fc_khz = fc / 1000
echo pm_deg = $&pm_deg
echo fc_khz = $&fc_khz
set crossover = $&fc

* output common mode for the current into each output, probe off
alter vprobei acmag = 0
alter vinject acmag = 1
ac dec 100 1k 1g
let response = 0
let response = (v(outp) + v(outn)) / 2 / v(inject)
let cvc_response = 0
let cvc_response = (v(coutp) + v(coutn)) / 2 / v(inject)
if length(response) < 2 | length(cvc_response) < 2
  echo cm_loop: no common-mode response of both copies
  quit 1
end
let band = real(frequency) le 2 * $crossover
let match_db = vecmax(band * abs(db(response) - db(cvc_response)))
echo match_db = $&match_db
quit 0
.endc

.end
