# Kit PCells for plane 0

import pya

# The kit's GDS holds npn13G2 at Nx = 1 only. Resistor lengths are on the 5 nm grid.
DEVICES = [
    ("npn13G2_x2", "npn13G2", {"Nx": 2}),
    ("rppd_source", "rppd", {"w": "2u", "l": "1.275u", "b": 0}),
    ("rppd_load", "rppd", {"w": "2u", "l": "2.815u", "b": 0}),
    ("rppd_series", "rppd", {"w": "2u", "l": "0.885u", "b": 0}),
    ("rppd_sink", "rppd", {"w": "1u", "l": "6.15u", "b": 0}),
]

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("plane0_devices")

# Make each PCell in turn and keep it as a static cell
for offset, (name, pcell, parameters) in enumerate(DEVICES):
    proxy = layout.create_cell(pcell, "SG13_dev", parameters)
    if proxy is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    cell.name = name
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(20.0 * offset, 0)))
    print(f"{name}: {pcell} {parameters}, {cell.dbbox()}")

# Drop the library proxies so that only the named cells remain
layout.cleanup()
layout.write(output)
print(f"wrote {output}")
