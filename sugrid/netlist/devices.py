from hdl21.prefix import µ
from ihp_hdl21 import primitives

KIT_DEVICES = {"nmos": primitives.LV_NMOS, "pmos": primitives.LV_PMOS}


def mos(kind, entry):
    """A kit LV MOS with the total width, length and finger count of a sizes entry."""
    return KIT_DEVICES[kind](w=entry["w"] * µ, l=entry["l"] * µ, ng=entry["fingers"])
