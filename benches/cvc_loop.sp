cvc_loop: phase margin of the differential loop of the assembled CVC, and its closed-loop gain against the cvc cell
* figures: pm_deg fc_khz match_db in_cm_shift_mv out_cm_shift_mv cvc_in_cm_shift_mv cvc_out_cm_shift_mv

vdd vdd 0 dc {vdd}
vss vss 0 0

* sensor drive, +vs/2 and -vs/2 on the rotor side of each C0
vdrive drive 0 dc 0 ac 0
erotorp rotorp 0 drive 0 0.5
erotorn rotorn 0 drive 0 -0.5

* assembled loop, wired as in cvc
xamp vdd vss inp inn ampp ampn cmfb cmfb nbias pbias vcm itest cvc_amp
xcfb inp outn inn outp vss cvc_cfb
xrb inp outn inn outp vcm vss cvc_rb
xservo inp inn outn outp vcm nbias pbias vdd vss in_servo
c0p inp rotorp 2.5p
c0n inn rotorn 2.5p
cparp inp 0 2p
cparn inn 0 2p
clp outp 0 2p
cln outn 0 2p

* Tian probe in each output, driven in antiphase: a series voltage from
* probev and a shunt current from probei into the amplifier side
vprobev probev 0 dc 0 ac 0
vprobei probei 0 dc 0 ac 0
eprobep ampp outp probev 0 1
eproben ampn outn probev 0 -1
gprobep 0 ampp probei 0 1
gproben 0 ampn probei 0 -1

* cvc cell in its own sensor model
xcvc vdd vss cinp cinn coutp coutn cvc
c0cp cinp rotorp 2.5p
c0cn cinn rotorn 2.5p
cparcp cinp 0 2p
cparcn cinn 0 2p
clcp coutp 0 2p
clcn coutn 0 2p

* The operating point is the state 2 ms after the supply steps on, found by
* ngspice's transient operating point alone, with the inputs and outputs of
* both copies starting at vdd/2, near VCM, and every other node at 0 V. Each
* AC run repeats it, and the first keeps it in a plot of its own. Newton, gmin
* and source stepping returned inputs 0.4 V to 0.5 V below VCM at -40 C, and
* at tt two vntol settings gave inputs 23 mV and 70 mV low. The output
* difference settles through the differential DC path in milliseconds: 0.5 ms
* after a start from 0 V it stood at 60 mV and 290 mV in the two copies of
* extracted cells at tt, which moved their gains apart by up to 0.46 dB, and
* with the start at vdd/2 it is 7 mV and 20 mV at 2 ms. Steps of 0.5 us and
* more, the trapezoidal method or the default reltol stopped on the npn13G2
* model of the bias generator at some corners. The default gmin of 1e-12 S
* would draw picoamperes from each input.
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
  echo cvc_loop: no operating point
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
  echo cvc_loop: pbias sits above vdd in the false state of the servo bias
  quit 1
end
if max(max(in_cm_shift_mv, cvc_in_cm_shift_mv), max(out_cm_shift_mv, cvc_out_cm_shift_mv)) > 100
  echo cvc_loop: an input or the output common mode is more than 100 mV from VCM so the operating point is not that of the CVC
  quit 1
end
setplot $voltage_run
let tv = 0
let tv = -(v(ampp) - v(ampn)) / (v(outp) - v(outn))
if length(tv) < 2
  echo cvc_loop: the voltage injection gave no loop trace
  quit 1
end

* current injection; ib flows from the amplifier into the feedback side
alter vprobev acmag = 0
alter vprobei acmag = 1
ac dec 100 1k 1g
let ib = 0
let ib = (i(eprobep) - i(eproben)) / 2
if length(ib) < 2
  echo cvc_loop: the current injection gave no loop trace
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
  echo cvc_loop: the loop gain is not positive at 1 kHz so the feedback is positive
  quit 1
end
meas ac magnitude_20k find magnitude at=20k
if magnitude_20k <= 1
  echo cvc_loop: the loop gain is below 1 at 20 kHz so there is no crossover above it
  quit 1
end
let fc = -1
meas ac fc when magnitude=1 fall=1 from=20k
if fc < 0
  echo cvc_loop: no crossover between 20 kHz and 1 GHz
  quit 1
end
meas ac phase_fc find phase at=fc
let pm_deg = 180 + phase_fc
let fc_khz = fc / 1000
echo pm_deg = $&pm_deg
echo fc_khz = $&fc_khz
set crossover = $&fc

* closed-loop gain, probes off
alter vprobei acmag = 0
alter vdrive acmag = 1
ac dec 100 1k 1g
let gain = 0
let gain = (v(outp) - v(outn)) / v(drive)
let cvc_gain = 0
let cvc_gain = (v(coutp) - v(coutn)) / v(drive)
if length(gain) < 2 | length(cvc_gain) < 2
  echo cvc_loop: no closed-loop gain of both copies
  quit 1
end
let band = (real(frequency) ge 20k) & (real(frequency) le 2 * $crossover)
let match_db = vecmax(band * abs(db(gain) - db(cvc_gain)))
echo match_db = $&match_db
quit 0
.endc

.end
