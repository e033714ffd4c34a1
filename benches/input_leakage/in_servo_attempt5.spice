* input servo of attempt 5 of the input leakage study, kit devices only, written by hand from the design
.subckt in_servo inp inn outn outp vcm nbias pbias vdd vss

* copies of the generator's current at nbias
xbias nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xtaildown taildown nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xtailup tailup nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xinvload ctldown nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xinvloadup ctlup nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* sense amplifier that turns on the sinks
xsensedownp sensedown inp taildown vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xsensedownn sensedown inn taildown vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xrefdown ctlrise vcm taildown vss sg13_lv_nmos w=2u l=2u ng=2 m=1
xloaddown sensedown sensedown vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
xcopydown ctlrise sensedown vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xinvert ctldown ctlrise vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1

* sense amplifier that turns on the pull-ups
xsenseupp senseup inp tailup vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xsenseupn senseup inn tailup vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xrefup ctlfall vcm tailup vss sg13_lv_nmos w=2u l=2u ng=2 m=1
xloadup senseup senseup vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xcopyup ctlfall senseup vdd vdd sg13_lv_pmos w=2u l=4u ng=2 m=1
xinvertup ctlup ctlfall vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1

* sinks in wells on vcm, with a tie device in each well
xsinkp sinkp ctldown inp vcm sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xsinkn sinkn ctldown inn vcm sg13_lv_pmos w=0.3u l=10u ng=1 m=1
xtiep vcm vcm vcm vcm sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
xtien vcm vcm vcm vcm sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
xlimitp sinkp nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xlimitn sinkn nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* pull-ups and their limits
xupref upbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xupbias upbias upbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xuplimitp pullp upbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xuplimitn pulln upbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
xpullp pullp ctlup inp vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xpulln pulln ctlup inn vss sg13_lv_nmos w=1u l=1u ng=1 m=1

* pair on the outputs, from a tail that copies the replica at pbias
xreplica pbias pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xdifftail difftail pbias vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xdiffp inp outp difftail vdd sg13_lv_pmos w=0.15u l=8u ng=1 m=1
xdiffn inn outn difftail vdd sg13_lv_pmos w=0.15u l=8u ng=1 m=1
.ends in_servo
