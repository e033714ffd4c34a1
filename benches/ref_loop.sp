ref_loop: loop gain of the bias_gen core, cut at the gates of the amplifier pair, and the start-up current

vdd vdd 0 dc {vdd}
vss vss 0 0
vitest itest 0 dc 0.6
vota_tail ota_tail 0 dc 0.45
vcmfb_tail cmfb_tail 0 dc 0.45
vota_start ota_start 0 dc 0.6
vservo_nbias servo_nbias 0 dc 0.35
vservo_pbias servo_pbias 0 dc 0.6
xcore vdd vss va vb amirror pgate atail nref vcm itest ota_tail ota_start cmfb_tail bias_gen_core
xpair amirror pgate va_gate vb_gate atail vss bias_gen_pair
xdivider vdd vss nref servo_nbias servo_pbias bias_gen_divider
xhbt va vr vss bias_gen_hbt
xres vb vr vss bias_gen_res
xvcm vcm vss bias_gen_vcm

* the loop is cut at both gates and driven in antiphase there; the gates load va and vb through
* the sources, so the figure is Middlebrook's voltage-injection estimate
vinjectb vb_gate vb dc 0 ac 0.5
vinjecta va_gate va dc 0 ac 0.5 180

.control
set num_threads=1
op
let operating = 0
let operating = i(vitest)
if operating <= 1e-6
  echo ref_loop: the core is not running at the operating point
  quit 1
end

* the start-up's current once the core runs, through its pull-up chain
let startup_na = 1e9 * @n.xcore.xmsu4.nsg13_lv_pmos[ids]
echo startup_na = $&startup_na

ac dec 50 1 10meg
let loop = -(v(vb) - v(va)) / (v(vb_gate) - v(va_gate))
let magnitude = abs(loop)
let phase_deg = 180 / pi * cph(loop)
if magnitude[0] <= 1
  echo ref_loop: no loop gain above 1 at 1 Hz
  quit 1
end
let dc_gain_db = 20 * log10(magnitude[0])

* a crossover that is not in the sweep fails the measure, and so the run
meas ac crossover when magnitude=1 fall=1
meas ac phase_at find phase_deg at=crossover
let crossover_khz = crossover / 1e3
let pm_deg = 180 + phase_at
echo dc_gain_db = $&dc_gain_db
echo crossover_khz = $&crossover_khz
echo pm_deg = $&pm_deg
quit 0
.endc

.end
