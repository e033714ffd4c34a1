rb_dc: incremental resistance of both pseudo-resistors of cvc_rb at 0.1 Hz

vss vss 0 0
vvcm vcm 0 dc 0.6
vinp inp 0 dc 0.6
vinn inn 0 dc 0.6
vbias bias 0 dc 0.6
voutn outn bias dc 0 ac 1
voutp outp bias dc 0 ac 1
xdut inp outn inn outp vcm vss cvc_rb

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

* The chains sit in wells on vcm, so each Rb is a three-terminal network. Rb is
* read as the current that reaches the input, held at VCM as the servo holds
* it, for a volt at the output end, which is what the feedback sees; the
* junctions from the input to the well load the input and not the feedback.
* At -40 C the transfer is near 1e-15 S and its sign is not resolved, so its
* magnitude is taken; a transfer below -0.1 pS, or none at all, fails.
let vcm = 0.6
let gmax = 0
let points = 0
foreach offset -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1
  let vbias = vcm + $offset
  alter vbias dc = $&vbias

  destroy all
  let points = 0
  ac lin 1 0.1 0.1
  let points = length(frequency)
  if points < 1
    echo rb_dc: no ac solution at offset $offset V
    quit 1
  end

  let gp = real(i(vinp))
  let gn = real(i(vinn))
  if gp < -1e-13 | gn < -1e-13
    echo rb_dc: negative conductance at offset $offset V
    quit 1
  end
  let gp = abs(gp)
  let gn = abs(gn)
  if gp = 0 | gn = 0
    echo rb_dc: no conductance at offset $offset V
    quit 1
  end
  let gmax = max(gmax, max(gp, gn))

  * An alter that follows an ac straight away left the next ac on a wrong
  * operating point (a nonlinear stand-in read 1.5 nS high), so an op closes
  * each pass.
  op
end

let rb_gohm = 1e-9 / gmax
echo rb_gohm = $&rb_gohm
quit 0
.endc

.end
