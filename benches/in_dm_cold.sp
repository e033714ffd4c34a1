in_dm_cold: closed loop at the operating point with 0.1 pA more into one input
* figures: outp_pos_v outn_pos_v outp_neg_v outn_neg_v out_dm_mv out_floor_v out_room_v in_cm_mv imbalance_fa

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.6
vrotor rotor 0 0

* input drive, common mode 0.6 V plus shift, and half the difference
vbase base 0 0.6
vshift common base 0
vhalfset halfset 0 0
vdrive drive 0 0
bhalf half 0 v = v(halfset) + 1e-5 * sinh(v(drive))
einp inp common half 0 1
einn inn common half 0 -1

* amplifier stand-in, differential gain on inp - inn, outputs centred on VCM
* and bent smoothly onto rails 50 mV inside the supply
.param gain = 1e4
.func bend(u, top, bottom) {u > 0 ? top * tanh(u / top) : bottom * tanh(u / bottom)}
boutp outp 0 v = v(vcm) + bend(0.5 * gain * (v(inp) - v(inn)), v(vdd) - 0.05 - v(vcm), v(vcm) - 0.05)
boutn outn 0 v = v(vcm) + bend(0.5 * gain * (v(inn) - v(inp)), v(vdd) - 0.05 - v(vcm), v(vcm) - 0.05)

* sensor and feedback capacitors
c0p inp rotor 2.5p
c0n inn rotor 2.5p
cparp inp 0 2p
cparn inn 0 2p
cfbp inp outn 50f
cfbn inn outp 50f

* sense sources between each input and its cells
vgatep gatep inp 0
vgaten gaten inn 0
vchainp chainp inp 0
vchainn chainn inn 0
vservop servop inp 0
vservon servon inn 0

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

xquad gatep gaten a b mirror3 mirror4 tail vss rfc_quad
xrb chainp outn chainn outp vcm vss cvc_rb
xservo servop servon outn outp vcm nbias pbias vdd vss in_servo

* servo bias currents from the bias generator
ibiasn vdd nbias 20n
ibiasp pbias 0 1n

* the extra current into inp, set in each run
iextra 0 inp dc 0

* idle source, swept to continue the Newton iterations at the settled inputs
vidle idle 0 0
ridle idle 0 1k

.nodeset v(ref)=0.5 v(tail)=0.3 v(replica)=0.55 v(pbias)=0.8

* The chain nodes of cvc_rb resolve to no better than ten millivolts at -40 C
* (see the rb_dc testbench), so vntol is raised as there.
.option vntol=100m

.control
set num_threads=1

* Newton alone, because gmin stepping can return wrong chain node voltages
optran 1 0 0 0 0 0

let outp_run = vector(2)
let outn_run = vector(2)
let vdd_v = 0
let extra = 0
let shift = 0
let halfdiff = 0
let outp_v = 0
let outn_v = 0
let moved_cm = 1
let moved_out = 1
let on_common = 0
let points = 0
let stable = 0
let root = 0
let root_p = 0
let root_n = 0
let fraction = 0
let found = 0
let gate_p = 0
let chain_p = 0
let servo_p = 0
let gate_n = 0
let chain_n = 0
let servo_n = 0
let sum_p = 0
let sum_n = 0
let large_p = 0
let large_n = 0
let imbalance = 0
let in_cm = 0
let root_s = 0
let low = 0
let high = 0
let stage = 0
let inner = 1
let k = 0
let m = 0
let fk = 0
let sum_root = 0
let sum_s = 0
let sum_out_p = 0
let sum_out_n = 0
let sum_slope = 0
let above = 0
let below = 0
let rising = 0
let last = 0
let band = 5e-15
let slope = -1
let slope_cm = -1
let balanced = 0
let polish = 0
let pass = 0
let run = 0

* A free operating point of this loop at vntol = 100 mV failed at ss, -40 C
* and ff, 125 C and stopped 9.6 nA out of balance at tt, so the inputs are
* forced in each run, and the net current that the cells deliver into them
* falls through zero where the closed loop settles. The
* common mode is found with the difference held, then the difference with the
* common mode held, eleven and ten times, each time from a coarse sweep over the
* whole range and a fine one around its root. The difference is swept on a
* sinh scale, with 0.5 uV steps near zero for outputs in their linear range and
* up to 40 mV for inputs parted by an output at a rail.
while run < 2
  let extra = 1e-13 * (1 - 2 * run)
  alter iextra dc = $&extra
  let shift = 0
  let halfdiff = 0
  let moved_cm = 1
  let moved_out = 1
  let pass = 0
  while pass < 21
    let on_common = 1 - pass + 2 * floor(pass / 2)
    let stage = 0
    while stage < 2
      destroy all
      if on_common > 0
        alter vhalfset dc = $&halfdiff
        alter vdrive dc = 0
        if stage = 0
          dc vshift -0.55 0.45 0.005
        else
          dc vidle 0 1 0.25 vshift $&low $&high 0.0001
        end
        let x = v(common) - 0.6
        let s = x
        let f = i(vgatep) + i(vchainp) + i(vservop) + i(vgaten) + i(vchainn) + i(vservon) + extra
      else
        alter vshift dc = $&shift
        alter vhalfset dc = 0
        if stage = 0
          dc vdrive -9 9 0.05
        else
          dc vidle 0 1 0.25 vdrive $&low $&high 0.002
        end
        let x = v(half)
        let s = v(drive)
        let f = i(vgatep) + i(vchainp) + i(vservop) + extra - i(vgaten) - i(vchainn) - i(vservon)
      end
      let yp = v(outp)
      let yn = v(outn)
      let inner = 1 + 4 * stage
      let points = 0
      let points = length(x) / inner
      if points < 2
        echo in_dm_cold: no dc sweep in pass $&pass of run $&run
        quit 1
      end

      * Chain and gate currents resolve to a few femtoamperes, so a crossing
      * runs from a point above +5 fA to the next point below -5 fA. The root
      * is read between the last positive point of that run and the next. The
      * coarse sweep must cross once. At -40 C the noise can cross the band
      * more than once inside the fine sweep around that root, and the mean of
      * its roots is taken.
      let stable = 0
      let sum_root = 0
      let sum_s = 0
      let sum_out_p = 0
      let sum_out_n = 0
      let sum_slope = 0
      let rising = 0
      let last = 0
      let k = 0
      while k < points
        let fk = f[inner * k + inner - 1]
        if fk > band
          let rising = k
          let last = 1
        end
        if fk < 0 - band
          if last > 0
            let stable = stable + 1
            let m = rising
            while m < k
              if f[inner * m + inner - 1] > 0
                let above = inner * m + inner - 1
              end
              let m = m + 1
            end
            let below = above + inner
            let fa = f[above]
            let fb = f[below]
            let fraction = fa / (fa - fb)
            let sum_root = sum_root + x[above] + (x[below] - x[above]) * fraction
            let sum_s = sum_s + s[above] + (s[below] - s[above]) * fraction
            let sum_out_p = sum_out_p + yp[above] + (yp[below] - yp[above]) * fraction
            let sum_out_n = sum_out_n + yn[above] + (yn[below] - yn[above]) * fraction
            let sum_slope = sum_slope + (fb - fa) / (x[below] - x[above])
          end
          let last = -1
        end
        let k = k + 1
      end
      if stable < 1 | (stable > 1 & stage = 0)
        echo in_dm_cold: $&stable stable crossings in pass $&pass stage $&stage of run $&run
        quit 1
      end
      let root = sum_root / stable
      let root_s = sum_s / stable
      let root_p = sum_out_p / stable
      let root_n = sum_out_n / stable
      let slope = sum_slope / stable
      if on_common > 0
        let low = root_s - 0.005
        let high = root_s + 0.005
      else
        let low = root_s - 0.1
        let high = root_s + 0.1
      end
      let stage = stage + 1
    end

    if on_common > 0
      let moved_cm = abs(root - shift)
      let shift = root
      let slope_cm = slope
    else
      let moved_out = max(abs(root_p - outp_v), abs(root_n - outn_v))
      let halfdiff = root
      let outp_v = root_p
      let outn_v = root_n
    end
    let pass = pass + 1
  end

  * At -40 C the chain nodes resolve to about ten millivolts, which moves the
  * common root by up to 3 mV from pass to pass, so 5 mV counts as settled.
  if moved_cm > 5m | moved_out > 5m
    echo in_dm_cold: not settled in run $&run, last moves $&moved_cm V and $&moved_out V
    quit 1
  end

  * A fresh operating point at vntol = 100 mV can stop with a high-impedance
  * node inside a cell far from its solution (the drain of a servo sink at
  * -0.68 V instead of 40 mV, at ss, -40 C), and along a sweep such a node
  * lags a little. Forty points of a sweep of an idle source continue the
  * Newton iterations at the settled inputs, and the last point is read. While
  * the inputs do not balance, the common mode is moved by one Newton step on
  * those currents with the slope of its last fine sweep, three times at most.
  let balanced = 0
  let polish = 0
  while polish < 4
    destroy all
    alter vshift dc = $&shift
    alter vhalfset dc = $&halfdiff
    alter vdrive dc = 0
    let found = 0
    dc vidle 0 1 0.025
    let found = length(v(inp))
    if found < 41
      echo in_dm_cold: no operating point at the settled inputs in run $&run
      quit 1
    end
    let k = found - 1
    let vdd_v = v(vdd)[k]
    let outp_run[run] = v(outp)[k]
    let outn_run[run] = v(outn)[k]
    let gate_p = i(vgatep)[k]
    let chain_p = i(vchainp)[k]
    let servo_p = i(vservop)[k]
    let gate_n = i(vgaten)[k]
    let chain_n = i(vchainn)[k]
    let servo_n = i(vservon)[k]
    let sum_p = gate_p + chain_p + servo_p + extra
    let sum_n = gate_n + chain_n + servo_n
    let large_p = max(max(abs(gate_p), abs(chain_p)), max(abs(servo_p), abs(extra)))
    let large_n = max(max(abs(gate_n), abs(chain_n)), abs(servo_n))
    echo in_dm_cold: run $&run at the common mode $&shift V from VCM and half the difference $&halfdiff V, unbalanced by $&sum_p A on inp and $&sum_n A on inn
    if abs(sum_p) <= max(0.01 * large_p, 1e-14) & abs(sum_n) <= max(0.01 * large_n, 1e-14)
      let balanced = 1
      break
    end
    let shift = shift - (sum_p + sum_n) / slope_cm
    let polish = polish + 1
  end
  if balanced < 1
    echo in_dm_cold: the currents into the inputs do not balance in run $&run
    quit 1
  end
  let imbalance = max(imbalance, max(abs(sum_p), abs(sum_n)))
  let in_cm = max(in_cm, max(abs(shift + halfdiff), abs(shift - halfdiff)))
  let run = run + 1
end

let outp_pos_v = outp_run[0]
let outn_pos_v = outn_run[0]
let outp_neg_v = outp_run[1]
let outn_neg_v = outn_run[1]
let out_dm_mv = 1000 * max(abs(outp_pos_v - outn_pos_v), abs(outp_neg_v - outn_neg_v))
let out_floor_v = min(min(outp_pos_v, outn_pos_v), min(outp_neg_v, outn_neg_v))
let out_room_v = vdd_v - max(max(outp_pos_v, outn_pos_v), max(outp_neg_v, outn_neg_v))
let in_cm_mv = 1000 * in_cm
let imbalance_fa = 1e15 * imbalance
echo outp_pos_v = $&outp_pos_v
echo outn_pos_v = $&outn_pos_v
echo outp_neg_v = $&outp_neg_v
echo outn_neg_v = $&outn_neg_v
echo out_dm_mv = $&out_dm_mv
echo out_floor_v = $&out_floor_v
echo out_room_v = $&out_room_v
echo in_cm_mv = $&in_cm_mv
echo imbalance_fa = $&imbalance_fa
quit 0
.endc

.end
