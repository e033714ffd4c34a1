ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
TRANS = (26, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
POLYRES = (128, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

NAMES = {
    ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", METAL1: "Metal1", PSD: "pSD",
    VIA1: "Via1", METAL2: "Metal2", TRANS: "TRANS", VIA2: "Via2", METAL3: "Metal3", NWELL: "NWell",
    EMWIND: "EmWind", MIM: "MIM", VIA3: "Via3", METAL4: "Metal4", VIA4: "Via4", METAL5: "Metal5",
    TOPVIA1: "TopVia1", TOPMETAL1: "TopMetal1", POLYRES: "PolyRes", VMIM: "Vmim", TOPVIA2: "TopVia2",
    TOPMETAL2: "TopMetal2",
}

# metal stack from the bottom, each metal followed by the cut to the next
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
METALS = STACK[0::2]

# port labels sit on the metal's text purpose (datatype 25), as in the kit's stream map
LABELS = {(metal[0], 25): metal for metal in METALS}
