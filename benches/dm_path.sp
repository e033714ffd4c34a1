dm_path: differential DC path of in_servo, input current against the output difference
* figures: g_dc_ps g_2k_ns g_20k_ns cross_ff dm_100mv_pa pair_pa

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.6

* inputs held at VCM, each through its own source
vinp inp 0 0.6
vinn inn 0 0.6

* outputs at VCM plus and minus half the difference
vbias bias 0 0.6
vhalf half 0 dc 0
eoutp outp bias half 0 1
eoutn outn bias half 0 -1

xservo inp inn outn outp vcm nbias pbias vdd vss in_servo
ibiasn vdd nbias 20n
ibiasp pbias 0 1n

.nodeset v(pbias)=0.8

.control
set num_threads=1
let g_dc_ps = 0
let g_2k_ns = 0
let g_20k_ns = 0
let dm_100mv_pa = 0
let pair_pa = 0
let cross_ff = 0

* small signal: the half difference rides on vhalf, at 0.1 Hz and then over
* the band from 2 kHz to 20 MHz
alter vhalf ac = 0.5
op
let pair_pa = 1e12 * abs(@n.xservo.xmdiffp.nsg13_lv_pmos[ids])
ac lin 1 0.1 0.1
let points = 0
let points = length(frequency)
if points < 1
  echo dm_path: no ac solution
  quit 1
end
let g_dc_ps = 1e12 * real(i(vinn) - i(vinp))
ac dec 10 2k 20meg
let points = 0
let points = length(frequency)
if points < 2
  echo dm_path: no ac solution over the band
  quit 1
end

* The gate-drain overlaps of the pair couple each output to an input as a
* capacitance, which adds to CFB and not to Rb, so the conductance is the real
* part and the coupling is printed apart.
let g = i(vinn) - i(vinp)
let conductance = real(g)
let k = 0
let high = 0
let at20k = 0
while k < points
  let f = real(frequency[k])
  let high = max(high, abs(conductance[k]))
  if f <= 2e4 + 1
    let at20k = abs(conductance[k])
  end
  if f <= 1e6 + 1
    let cross_ff = 1e15 * imag(g[k]) / (2 * pi * f)
  end
  let k = k + 1
end
let g_2k_ns = 1e9 * high
let g_20k_ns = 1e9 * at20k

* large signal: 100 mV of difference at DC
alter vhalf dc = 0.05
op
let dm_100mv_pa = 1e12 * (i(vinn) - i(vinp))

if g_dc_ps <= 0
  echo dm_path: the path does not steer the inputs apart
  quit 1
end
echo g_dc_ps = $&g_dc_ps
echo g_2k_ns = $&g_2k_ns
echo g_20k_ns = $&g_20k_ns
echo cross_ff = $&cross_ff
echo dm_100mv_pa = $&dm_100mv_pa
echo pair_pa = $&pair_pa
quit 0
.endc

.end
