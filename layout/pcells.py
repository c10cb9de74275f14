"""Writes the kit's PCell devices named in a JSON list to one GDS (run with the klayout module)."""

import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request_path, gds_path):
    requests = json.loads(open(request_path).read())
    layout = pya.Layout()
    layout.dbu = 0.001
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"

    # one PCell at a time, each copied flat into a cell of our own name
    for name, pcell, params in requests:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"pcells: no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        options.add_cell(cell.cell_index())

    layout.write(gds_path, options)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
