# writes the kit's PCells that hbt_stage.tcl places, one flat cell each
# run as: klayout -zz -n sg13g2 -rd devices="NAME PCELL KEY=VALUE ... [R90];..." -rd out=FILE -r devices.py
import pya

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001

for entry in devices.split(";"):
    words = entry.split()
    if not words:
        continue
    name, pcell = words[0], words[1]
    params = {}
    turn = pya.Trans()
    for word in words[2:]:
        if word == "R90":
            turn = pya.Trans(pya.Trans.R90)
            continue
        key, value = word.split("=")
        params[key] = int(value) if key in ("Nx", "Ny") else value
    if library.layout().pcell_declaration(pcell) is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    variant = layout.create_cell(pcell, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), turn))
    cell.flatten(True)

layout.write(out)
