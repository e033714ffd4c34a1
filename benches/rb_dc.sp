rb_dc: incremental resistance of both pseudo-resistors of cvc_rb at 0.1 Hz

vss vss 0 0
vinp inp 0 dc 0 ac 1
vinn inn 0 dc 0 ac 1
voutn outn 0 dc 0
voutp outp 0 dc 0
xdut inp outn inn outp vss cvc_rb

* The kit's PSP model puts a gate resistor of 0.2 ohm on every big chain
* device, so KCL at a chain node is resolved to no better than about 4e-16 A.
* At -40 C a device conducts near 3e-14 S, and Newton steps of ten millivolts
* remain, so vntol is raised until the operating point is accepted. At the hot
* corners the figure does not move for any vntol from 1 uV to 200 mV.
.option vntol=100m

.control
set num_threads=1

* Newton alone: at -40 C both gmin stepping and the transient operating point
* have returned wrong node voltages as a solution, so a failed op must be an
* error and not a guess.
optran 1 0 0 0 0 0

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
