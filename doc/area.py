"""Estimate the area of each block that has no layout from its devices; the datasheet's area table is its output.

    python3 doc/area.py

Each device's drawn area is its gate, plate or resistor body with an allowance for its diffusions,
contacts and spacing, and the block's total is doubled for wiring and ties. The drawn core is not
estimated: its figure comes from its layout. The allowances are the project's rough rules, not the
kit's, and the result is an estimate to the nearest 100 um2.
"""

import re
from pathlib import Path

IP = Path(__file__).resolve().parents[1] / "ip"
TOP = "argon_tone"

NPN_UM2 = 6.7 * 7.11          # the kit's npn13G2 cell, its pSD ring included
MOS_EXTRA_UM = 1.6            # source and drain diffusions beside the gate, with contacts
RESISTOR_HEAD_UM = 1.8        # contact heads and the salicide block around the body
CAP_EXTRA_UM = 1.2            # the MIM plate's enclosure in Metal5 and its spacing
STANDARD_CELL_UM2 = 3.8 * 5.04  # a two-input cell of the 1.2 V library with its share of the row
WIRING = 2.0

PARAMETER = re.compile(r"\b(w|l)=([0-9.]+)u", re.IGNORECASE)


def parameters(line):
    values = {}
    for name, value in PARAMETER.findall(line):
        values[name.lower()] = float(value)
    return values


def device_area(line):
    """Drawn area of one instance line in um2, and the subcircuit it names when it is not a kit device."""
    words = line.split("$")[0].split()
    if not words or not words[0].upper().startswith("X"):
        return 0.0, None
    names = [word for word in words[1:] if "=" not in word]
    model = names[-1] if names else None
    values = parameters(line)
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        # ng fingers of w/ng each, every finger with its own diffusion
        return values["w"] * (values["l"] + MOS_EXTRA_UM), None
    if model == "npn13G2":
        return NPN_UM2, None
    if model in ("rppd", "rhigh", "rsil"):
        return (values["w"] + 0.4) * (values["l"] + RESISTOR_HEAD_UM), None
    if model == "cap_cmim":
        return (values["w"] + CAP_EXTRA_UM) * (values["l"] + CAP_EXTRA_UM), None
    if model and model.startswith("sg13g2_"):
        return STANDARD_CELL_UM2, None
    return 0.0, model


def subcircuits(text):
    """Lines of each subcircuit in a netlist file."""
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name and line and not line.startswith("*"):
            blocks[name].append(line)
    return blocks


def block_area(name, library):
    total = 0.0
    for line in library[name]:
        area, child = device_area(line)
        total += area
        if child is not None and child in library:
            total += block_area(child, library)
    return total


def main():
    library = {}
    for path in IP.glob("*.spice"):
        library.update(subcircuits(path.read_text()))

    # Blocks by their instances in the top level; the drawn core is left out
    areas, counts, passives = {}, {}, 0.0
    for line in library[TOP]:
        area, child = device_area(line)
        passives += area
        if child is not None and child != "cccii":
            counts[child] = counts.get(child, 0) + 1
            areas[child] = WIRING * block_area(child, library)
    print(f"{'block':12s} {'instances':>9s} {'um2':>8s}")
    total = passives
    for block in sorted(areas, key=lambda name: -areas[name] * counts[name]):
        total += areas[block] * counts[block]
        print(f"{block:12s} {counts[block]:9d} {round(areas[block] * counts[block], -2):8.0f}")
    print(f"{'C1, C2, R1':12s} {'':9s} {round(passives, -2):8.0f}")
    print(f"{'estimated':12s} {'':9s} {round(total, -2):8.0f}")


if __name__ == "__main__":
    main()
