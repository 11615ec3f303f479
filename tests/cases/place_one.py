# Places one laneslice PCell with a single parameter replaced, then writes it to $out.
# Run with klayout -zz -rd cell=mos_strip -rd param=w -rd value=0.7x4u -rd out=FILE.gds -r place_one.py.

import pya

import laneslice_pcells

DEFAULTS = {
    "mos_strip": {"type": "nmos", "gates": "A", "nets": "VSS,Y", "w": "0.74u", "l": "0.13u"},
    "tap": {"width": "2"},
}

parameters = dict(DEFAULTS[cell])
parameters[param] = value

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("TOP")
variant = laneslice_pcells.place(layout, cell, parameters)
top.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
print(f"placed {cell} with {param} = {value!r}")
