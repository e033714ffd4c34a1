* in_servo stand-in: 9 nS from each input on the input common mode less VCM, loads on the bias ports
.subckt in_servo inp inn outn outp vcm nbias pbias vdd vss
rnbias nbias vss 1meg
rpbias pbias vss 1meg
bsinkp inp vss i = 9n * ((v(inp) + v(inn)) / 2 - v(vcm))
bsinkn inn vss i = 9n * ((v(inp) + v(inn)) / 2 - v(vcm))
.ends in_servo
