* in_servo of attempt 4 behind the ports of the redesigned cell, vcm unused
.subckt in_servo inp inn outn outp vcm nbias pbias vdd vss
xattempt4 inp inn outn outp nbias pbias vdd vss in_servo_attempt4
.ends in_servo

.subckt in_servo_attempt4 inp inn outn outp nbias pbias vdd vss

* tails from the generator's sink at nbias
xbias nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xtaila taila nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xtailb tailb nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* input common mode against output common mode
xsensep ctl inp taila vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xrefn mirror outn taila vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xsensen ctl inn tailb vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xrefp mirror outp tailb vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xloadref mirror mirror vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xloadctl ctl mirror vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1

* controlled sinks on the inputs, each in a well of its own on its input
xsinkp sinkp ctl inp inp sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xsinkn sinkn ctl inn inn sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* cascodes keep the sink drains near |Vth| to limit junction leakage and GIDL at the inputs
xcascodep vss vss sinkp sinkp sg13_lv_pmos w=1u l=1u ng=1 m=1
xcascoden vss vss sinkn sinkn sg13_lv_pmos w=1u l=1u ng=1 m=1

* fixed sources on the inputs, a small fraction of the replica's current at pbias
xreplica pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xsourcep inp pbias vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xsourcen inn pbias vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
.ends in_servo_attempt4
