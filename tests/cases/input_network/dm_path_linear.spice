* in_servo stand-in: 100 pS steered from inp to inn per volt of outp - outn, a pair device on a forced 1 nA
.subckt in_servo inp inn outn outp vcm nbias pbias vdd vss
rnbias nbias vss 1meg
rpbias pbias vss 1meg
gsteerp vss inp outn outp 50p
gsteern vss inn outp outn 50p
ipair vdd pairsource 1n
xmdiffp vss vss pairsource pairsource sg13_lv_pmos w=0.15u l=8u ng=1 m=1
.ends in_servo
