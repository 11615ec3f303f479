# Places a SG13_dev nmos and a laneslice mos_strip side by side and writes them to $out.
# Run with klayout -zz -rd out=FILE.gds -r place_pair.py.

import pya

import laneslice_pcells

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("TOP")

# kit device
nmos = layout.create_cell("nmos", "SG13_dev", {"w": "0.74u", "l": "0.13u", "ng": "1"})
if nmos is None:
    raise RuntimeError("the SG13_dev library has no nmos; check KLAYOUT_PATH")
top.insert(pya.DCellInstArray(nmos.cell_index(), pya.DTrans()))

# laneslice strip
strip = laneslice_pcells.place(layout, "mos_strip", {"type": "nmos", "gates": "A", "nets": "VSS,Y", "w": "0.74u", "l": "0.13u"})
top.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(pya.DVector(5, 0))))

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
