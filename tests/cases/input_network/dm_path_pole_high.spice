* in_servo stand-in: 10 nS steered through a 100 Hz pole and 50 pS through a 1 MHz high-pass, a pair device on a forced 1 nA
.subckt in_servo inp inn outn outp vcm nbias pbias vdd vss
rnbias nbias vss 1meg
rpbias pbias vss 1meg
ediff diff vss outp outn 1
rpole diff lag 1meg
cpole lag vss 1.591549n
gsteerp vss inp vss lag 5n
gsteern vss inn lag vss 5n
chigh diff rise 0.1591549p
rrise rise vss 1meg
grisep vss inp vss rise 25p
grisen vss inn rise vss 25p
ipair vdd pairsource 1n
xmdiffp vss vss pairsource pairsource sg13_lv_pmos w=0.15u l=8u ng=1 m=1
.ends in_servo
