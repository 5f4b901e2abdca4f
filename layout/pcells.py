"""Kit device cells from the PCells."""
import json
import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)


def main():
    out = sys.argv[1]
    devices = json.load(sys.stdin)
    kit = pya.Library.library_by_name("SG13_dev")
    if kit is None:
        sys.exit("pcells: the SG13_dev PCell library did not load")
    layout = pya.Layout()
    layout.dbu = 0.001
    for dev in devices:
        decl = kit.layout().pcell_declaration(dev["pcell"])
        if decl is None:
            sys.exit(f"pcells: no PCell {dev['pcell']} in SG13_dev")
        params = {p.name: p.default for p in decl.get_parameters()}
        unknown = set(dev["params"]) - set(params)
        if unknown:
            sys.exit(f"pcells: {dev['pcell']} has no parameter {sorted(unknown)}")
        params.update(dev["params"])
        variant = layout.create_cell(dev["pcell"], "SG13_dev", params)
        cell = layout.create_cell(dev["name"])
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        for li in layout.layer_indexes():
            texts = [s for s in cell.shapes(li).each() if s.is_text()]
            for s in texts:
                cell.shapes(li).erase(s)
    layout.write(out)


if __name__ == "__main__":
    main()
