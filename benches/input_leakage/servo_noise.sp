servo_noise: noise at the inputs of the quad, the pseudo-resistors and the common-mode servo at 20 kHz
* figures: vn_in_nv

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.6

* outputs at VCM, the AC ground of each CFB and Rb
voutn outn 0 0.6
voutp outp 0 0.6

* rotor, driven in antiphase for the input-referred gain
vrotorp rotorp 0 dc 0 ac 0.5
erotorn rotorn 0 rotorp 0 -1

* sensor and feedback capacitors on each input
c0p inp rotorp 2.5p
c0n inn rotorn 2.5p
cparp inp 0 2p
cparn inn 0 2p
cfbp inp outn 50f
cfbn inn outp 50f

* tail at 20 uA from an ideal reference
iref vdd ref 20u
xref ref ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1
xtail tail ref vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1

* folding nodes and diode nodes as in the in_cm_study testbench
va vdd a dc 0.15
vb vdd b dc 0.15
ireplica replica 0 5u
xreplica replica replica vdd vdd sg13_lv_pmos w=16u l=5u ng=2 m=1
emirror3 mirror3 0 replica 0 1
emirror4 mirror4 0 replica 0 1

xquad inp inn a b mirror3 mirror4 tail vss rfc_quad
xrb inp outn inn outp vcm vss cvc_rb
xservo inp inn outn outp vcm nbias pbias vdd vss in_servo

* servo bias currents from the bias generator
ibiasn vdd nbias 20n
ibiasp pbias 0 1n

.nodeset v(ref)=0.5 v(tail)=0.3 v(replica)=0.55 v(inp)=0.6 v(inn)=0.6

.control
set num_threads=1

op
if length(v(inp)) < 1
  echo servo_noise: no operating point
  quit 1
end
let inp_v = v(inp)
let inn_v = v(inn)
echo inp_v = $&inp_v
echo inn_v = $&inn_v

* differential noise at the inputs, which for a current into an input equals
* the noise referred to the amplifier input in the closed loop
noise v(inp, inn) vrotorp lin 1 20k 20k
setplot noise1
let points = length(onoise_spectrum)
if points < 1
  echo servo_noise: no noise spectrum
  quit 1
end
let vn_in_nv = 1e9 * mean(onoise_spectrum)
echo vn_in_nv = $&vn_in_nv
quit 0
.endc

.end
