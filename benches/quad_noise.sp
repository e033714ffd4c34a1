quad_noise: input-referred noise of one half input device at 5 uA, the built size and the cascoded attempt's size
* figures: built_20k_nv built_20m_nv cascoded_20k_nv built_gm_us

* Each device takes 5 uA from an ideal source and sits with its source 0.3 V
* above its bulk, as in the quad. A large inductor holds its gate 0.14 V below
* its drain for dc and opens at 20 kHz, where the gate is driven through a
* large capacitor.
vdd vdd 0 {vdd}
vsource source 0 0.3

vin1 in1 0 dc 0 ac 1
idrain1 vdd drain1 5u
lhold1 drain1 hold1 1e9
vshift1 hold1 gate1 dc 0.14
cin1 in1 gate1 1
xbuilt drain1 gate1 source 0 sg13_lv_nmos w=96u l=1u ng=16 m=1

vin2 in2 0 dc 0 ac 1
idrain2 vdd drain2 5u
lhold2 drain2 hold2 1e9
vshift2 hold2 gate2 dc 0.14
cin2 in2 gate2 1
xcascoded drain2 gate2 source 0 sg13_lv_nmos w=100.8u l=1.05u ng=16 m=1

.control
set num_threads=1

* results in the const plot, each spectrum read from its own noise plot
let built_20k_nv = 0
let built_20m_nv = 0
let cascoded_20k_nv = 0
let built_gm_us = 0

op
let built_gm_us = 1e6 * @n.xbuilt.nsg13_lv_nmos[gm]

noise v(drain1) vin1 lin 3 19k 21k
let built_20k_nv = 1e9 * noise1.inoise_spectrum[1]
noise v(drain1) vin1 lin 3 19meg 21meg
let built_20m_nv = 1e9 * noise3.inoise_spectrum[1]
noise v(drain2) vin2 lin 3 19k 21k
let cascoded_20k_nv = 1e9 * noise5.inoise_spectrum[1]

echo built_20k_nv = $&built_20k_nv
echo built_20m_nv = $&built_20m_nv
echo cascoded_20k_nv = $&cascoded_20k_nv
echo built_gm_us = $&built_gm_us
quit 0
.endc

.end
