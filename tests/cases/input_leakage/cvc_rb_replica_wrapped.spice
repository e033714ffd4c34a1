* cvc_rb_replica behind the ports of cvc_rb (vcm unused), with ideal 10 nA sinks in place of the bias generator
.subckt cvc_rb inp outn inn outp vcm vss
xreplica inp outn inn outp biasp biasn vss cvc_rb_replica
ibiasp biasp vss 10n
ibiasn biasn vss 10n
.ends cvc_rb
