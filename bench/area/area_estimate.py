#!/usr/bin/env python3
"""IP area estimate"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path.cwd()
NETLISTS = sorted((ROOT / "netlist").glob("*.spice"))
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
FDDTA_GDS = ROOT / "build/layout/fddta.gds"

# Margins that turn a device's own area into the area it takes once drawn, in um:
# a MOS finger's diffusion and contacts beside and beyond its gate, the cmim spacing
# to its neighbour, and the gap between two rhigh segments.
MOS_WIDTH_MARGIN = 0.6
MOS_LENGTH_MARGIN = 1.2
CMIM_MARGIN = 0.6
RHIGH_GAP = 0.6

# wiring, guard rings and the spaces between blocks, over the sum of the blocks
ROUTING = 0.3

# The logic is a synthesised block; its core area is the flow's (doc/cal_flow.rst).
LOGIC_UM2 = 8361.0


def scaled(text):
    """A SPICE number with its scale suffix, in the unit's base."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkgt])?", text.lower())
    if not match:
        sys.exit(f"area_estimate: cannot read the number {text}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def subcircuits():
    """Each subcircuit's instance lines, continuation lines joined."""
    cells = {}
    for path in NETLISTS:
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None and words[0][0].lower() == "x":
                cells[name].append(words)
    return cells


def liberty_areas():
    if not LIBERTY.is_file():
        sys.exit(f"area_estimate: no Liberty file {LIBERTY}")
    return {cell: float(area) for cell, area in
            re.findall(r"cell \((\w+)\) \{\s*area : ([0-9.]+);", LIBERTY.read_text())}


def fddta_area():
    """The drawn core's bounding box, from its layout."""
    if not FDDTA_GDS.is_file():
        sys.exit(f"area_estimate: no layout {FDDTA_GDS}; run make layout")
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(FDDTA_GDS))
    top = layout.top_cell()
    box = top.dbbox()
    return box.width() * box.height()


def device_area(model, parameters):
    """A device's drawn area in um2, or None for a model this estimate does not know."""
    values = {key.lower(): scaled(value) * 1e6 for key, value in parameters.items() if key.lower() in ("w", "l")}
    if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        fingers = int(parameters.get("ng", "1"))
        return fingers * (values["w"] / fingers + MOS_WIDTH_MARGIN) * (values["l"] + MOS_LENGTH_MARGIN)
    if model == "cap_cmim":
        return (values["w"] + CMIM_MARGIN) * (values["l"] + CMIM_MARGIN)
    if model == "rhigh":
        segments = int(parameters.get("b", "0")) + 1
        return (values["w"] + RHIGH_GAP) * values["l"] * segments
    if model == "cparasitic":
        return 0.0
    return None


def main():
    cells = subcircuits()
    kit = liberty_areas()
    fixed = {"fddta": fddta_area(), "cal_sar": LOGIC_UM2}
    print(f"area_estimate: FDDTA core {fixed['fddta']:.0f} um2 from {FDDTA_GDS.name}, logic {LOGIC_UM2:.0f} um2", flush=True)

    def area(cell):
        if cell in fixed:
            return fixed[cell]
        total = 0.0
        for words in cells[cell]:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model in cells:
                total += area(model)
            elif model in kit:
                total += kit[model]
            else:
                drawn = device_area(model, parameters)
                if drawn is None:
                    sys.exit(f"area_estimate: no area for {model} in {cell}")
                total += drawn
        return total

    print(f"{'block':<12} {'area (um2)':>12}")
    blocks = [words for words in cells["arum_gyre"] if words[-1] in cells]
    total = 0.0
    for words in blocks:
        block_area = area(words[-1])
        total += block_area
        print(f"{words[-1]:<12} {block_area:>12.0f}")
    rest = area("arum_gyre") - total
    print(f"{'kit cells':<12} {rest:>12.0f}")
    total += rest
    print(f"blocks = {total:.0f} um2")
    print(f"estimate = {total * (1 + ROUTING):.0f} um2 with {ROUTING:.0%} for wiring and spacing")
    print(f"estimate = {total * (1 + ROUTING) * 1e-6:.3f} mm2")


if __name__ == "__main__":
    main()
