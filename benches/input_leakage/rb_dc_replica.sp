rb_dc_replica: incremental resistance of the replica-biased pseudo-resistors at 0.1 Hz
* figures: rb_gohm

vss vss 0 0
vinp inp 0 dc 0 ac 1
vinn inn 0 dc 0 ac 1
voutn outn 0 dc 0
voutp outp 0 dc 0
xdut inp outn inn outp biasp biasn vss cvc_rb_replica

* replica currents, sunk by the bias generator
ibiasp biasp 0 10n
ibiasn biasn 0 10n

.control
set num_threads=1

* The chains conduct picoamperes at every corner, so ngspice's gmin and source
* stepping stay on; the biased devices near a terminal held 0.1 V away are off,
* and Newton alone fails there.

let vcm = 0.6
let gmax = 0
alter voutn dc = $&vcm
alter voutp dc = $&vcm

foreach offset -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1
  let vbias = vcm + $offset
  alter vinp dc = $&vbias
  alter vinn dc = $&vbias

  destroy all
  let points = 0
  ac lin 1 0.1 0.1
  let points = length(frequency)
  if points < 1
    echo rb_dc: no ac solution at offset $offset V
    quit 1
  end

  let gp = real(-i(vinp))
  let gn = real(-i(vinn))
  if gp <= 0 | gn <= 0
    echo rb_dc: no positive conductance at offset $offset V
    quit 1
  end
  let gmax = max(gmax, max(gp, gn))
end

let rb_gohm = 1e-9 / gmax
echo rb_gohm = $&rb_gohm
quit 0
.endc

.end
