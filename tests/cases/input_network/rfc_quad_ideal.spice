* rfc_quad stand-in: a tail load only, no gate current into the inputs
.subckt rfc_quad inp inn a b mirror3 mirror4 tail vss
rtail tail vss 10k
.ends rfc_quad
