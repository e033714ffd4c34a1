import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("kit_devices")
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
cap = layout.create_cell("cmim", "SG13_dev", {"w": "5u", "l": "5u"})
if npn is None or cap is None:
    raise SystemExit("the kit library has no npn13G2 or cmim PCell")
for row in range(3):
    for column in range(3):
        top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(pya.Point(column * 9000, -row * 9000))))
for column in range(2):
    top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(pya.Point(column * 8000, 20000))))
for column, name in enumerate(("rsil", "rppd", "rhigh")):
    resistor = layout.create_cell(name, "SG13_dev", {"w": "1u", "l": "5u"})
    if resistor is None:
        raise SystemExit(f"the kit library has no {name} PCell")
    top.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(pya.Point(column * 4000, 30000))))
layout.write(gds)  # noqa: F821  (given by klayout -rd)
