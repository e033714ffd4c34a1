ref_temp: drift of itest of bias_gen into 0.6 V from -40 C to 125 C

vdd vdd 0 dc {vdd}
vss vss 0 0
vitest itest 0 dc 0.6
vota_tail ota_tail 0 dc 0.45
vcmfb_tail cmfb_tail 0 dc 0.45
vota_start ota_start 0 dc 0.6
vservo_nbias servo_nbias 0 dc 0.35
vservo_pbias servo_pbias 0 dc 0.6
xdut vdd vss vcm itest ota_tail ota_start cmfb_tail servo_nbias servo_pbias bias_gen

.control
set num_threads=1
dc temp -40 125 1
* set to zero first, because ngspice goes on after a missing vector
let it = 0
let it = i(vitest)
if length(it) ne 166
  echo ref_temp: the sweep from -40 C to 125 C is incomplete
  quit 1
end
let room = it[67]
if room <= 0
  echo ref_temp: no itest at 27 C
  quit 1
end
let drift_pct = 100 * max(abs(vecmax(it) - room), abs(vecmin(it) - room)) / room
echo drift_pct = $&drift_pct
quit 0
.endc

.end
