ref_line: itest and VCM of bias_gen over a supply of 1.1 V to 1.4 V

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

* the outputs at the corner's supply
op
* set to zero first, because ngspice goes on after a missing vector
let itest_ua = 0
let itest_ua = 1e6 * i(vitest)
if itest_ua <= 0
  echo ref_line: no itest at the operating point
  quit 1
end
let vcm_v = v(vcm)
let ota_tail_ua = 1e6 * i(vota_tail)
let cmfb_tail_ua = 1e6 * i(vcmfb_tail)
let ota_start_ua = -1e6 * i(vota_start)
let servo_nbias_na = 1e9 * i(vservo_nbias)
let servo_pbias_na = -1e9 * i(vservo_pbias)
let idd_ua = -1e6 * i(vdd)
let offset_mv = 1000 * (v(xdut.va) - v(xdut.vb))
echo itest_ua = $&itest_ua
echo vcm_v = $&vcm_v
echo ota_tail_ua = $&ota_tail_ua
echo cmfb_tail_ua = $&cmfb_tail_ua
echo ota_start_ua = $&ota_start_ua
echo servo_nbias_na = $&servo_nbias_na
echo servo_pbias_na = $&servo_pbias_na
echo idd_ua = $&idd_ua
echo offset_mv = $&offset_mv

dc vdd 1.1 1.4 0.01
let it = 0
let it = i(vitest)
let common = v(vcm)
if length(it) ne 31
  echo ref_line: the sweep from 1.1 V to 1.4 V is incomplete
  quit 1
end
if it[0] <= 0
  echo ref_line: no itest at 1.1 V
  quit 1
end
let itest_line_pct_per_v = abs(100 * (it[30] - it[0]) / it[0] / 0.3)
let vcm_line_mv_per_v = abs(1000 * (common[30] - common[0]) / 0.3)
echo itest_line_pct_per_v = $&itest_line_pct_per_v
echo vcm_line_mv_per_v = $&vcm_line_mv_per_v
quit 0
.endc

.end
