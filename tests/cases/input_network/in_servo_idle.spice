* in_servo stand-in: loads on the bias ports, no current into the inputs
.subckt in_servo inp inn outn outp vcm nbias pbias vdd vss
rnbias nbias vss 1meg
rpbias pbias vss 1meg
.ends in_servo
