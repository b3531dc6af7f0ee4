import json
import os
import sys

KIT_KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT_KLAYOUT, "python"),
                os.path.join(KIT_KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


# One PCell a process, since the kit's library keeps state between calls.
def main():
    out, device, params = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
    name = os.path.splitext(os.path.basename(out))[0]
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        sys.exit(f"no PCell {device}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)


main()
