import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
sys.path.append(os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

from devices import needed


def write(kind, params, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(os.path.splitext(os.path.basename(path))[0])
    pcell = layout.create_cell(kind, "SG13_dev", params)
    if pcell is None:
        sys.exit(f"SG13_dev has no PCell {kind}")
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path)


if __name__ == "__main__":
    netlist, folder = sys.argv[1:3]
    os.makedirs(folder, exist_ok=True)
    try:
        cells = needed(netlist)
    except ValueError as error:
        sys.exit(f"{netlist}: {error}")
    for name, (kind, params) in cells.items():
        write(kind, params, os.path.join(folder, name + ".gds"))
