# Kit PCells of the delay cell, written as plain cells for the gdstk script.
# Run as: klayout -zz -r layout/pcells.py -rd out=build/layout/vco_pcells.gds
import pya

DEVICES = [
    ("tail", "nmos", {"w": "8u", "l": "0.5u", "ng": "4"}),
    ("pair", "nmos", {"w": "8u", "l": "0.13u", "ng": "4"}),
    ("load", "pmos", {"w": "10u", "l": "0.3u", "ng": "4"}),
]

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev PCell library not found (KLAYOUT_PATH)")

# PCells are evaluated one at a time, then copied into static cells so that
# the names stay fixed whatever variant suffix KLayout picks.
for name, pcell, params in DEVICES:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"PCell {pcell} {params} failed")
    static = layout.create_cell(name)
    static.copy_tree(variant)

for cell in list(layout.each_cell()):
    if cell.name not in [device[0] for device in DEVICES]:
        layout.delete_cell(cell.cell_index())

layout.write(out)
