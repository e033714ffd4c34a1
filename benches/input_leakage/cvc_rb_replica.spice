* pseudo-resistors of the input leakage study with replica-biased gates, kit devices only
.subckt cvc_rb_replica inp outn inn outp biasp biasn vss

* Rb of inp: two anti-parallel chains, every gate on biasp
xpa0 pa1 biasp inp inp sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1
xpa1 pa2 biasp pa1 pa1 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa2 pa3 biasp pa2 pa2 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa3 pa4 biasp pa3 pa3 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa4 pa5 biasp pa4 pa4 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa5 pa6 biasp pa5 pa5 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa6 pa7 biasp pa6 pa6 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa7 pa8 biasp pa7 pa7 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa8 pa9 biasp pa8 pa8 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpa9 outn biasp pa9 pa9 sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1
xpb0 pb1 biasp outn outn sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1
xpb1 pb2 biasp pb1 pb1 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb2 pb3 biasp pb2 pb2 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb3 pb4 biasp pb3 pb3 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb4 pb5 biasp pb4 pb4 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb5 pb6 biasp pb5 pb5 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb6 pb7 biasp pb6 pb6 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb7 pb8 biasp pb7 pb7 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb8 pb9 biasp pb8 pb8 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xpb9 inp biasp pb9 pb9 sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1

* Rb of inn
xna0 na1 biasn inn inn sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1
xna1 na2 biasn na1 na1 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna2 na3 biasn na2 na2 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna3 na4 biasn na3 na3 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna4 na5 biasn na4 na4 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna5 na6 biasn na5 na5 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna6 na7 biasn na6 na6 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna7 na8 biasn na7 na7 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna8 na9 biasn na8 na8 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xna9 outp biasn na9 na9 sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1
xnb0 nb1 biasn outp outp sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1
xnb1 nb2 biasn nb1 nb1 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb2 nb3 biasn nb2 nb2 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb3 nb4 biasn nb3 nb3 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb4 nb5 biasn nb4 nb4 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb5 nb6 biasn nb5 nb5 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb6 nb7 biasn nb6 nb6 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb7 nb8 biasn nb7 nb7 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb8 nb9 biasn nb8 nb8 sg13_lv_pmos w=0.5u l=10u ng=1 m=1
xnb9 inn biasn nb9 nb9 sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1

* replicas of the big devices at the same current density, sources on the outputs
xreplicap biasp biasp outn outn sg13_lv_pmos w=120u l=10u ng=12 m=1
xreplican biasn biasn outp outp sg13_lv_pmos w=120u l=10u ng=12 m=1
.ends cvc_rb_replica
