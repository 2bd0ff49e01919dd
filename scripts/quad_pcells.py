"""The first-cut quad's four npn13G2 (Nx = 2) drawn through the kit's KLayout PCells, for the build benchmark.
Run as: klayout -zz -r scripts/quad_pcells.py -rd out=FILE.gds"""

import pya

pitch_x, pitch_y = 7650, 6210
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("npn_quad_pcells")
for row in range(2):
    for col in range(2):
        device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
        top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(col * pitch_x, row * pitch_y)))
layout.write(out)
