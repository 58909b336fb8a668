# ----------------------------------------------------------------------------
# pairmatch.py   matching of every swept capacitor pair
# ----------------------------------------------------------------------------
"""Command bench of the sweep's pair_match row, run by signoff once per corner.

Drives every top plate of the extracted prim_sweep_cap_pair at 1.5 V with
the same 1 V AC signal, so no current crosses between the plates, and prints
the largest difference of C1 and C2 within a pair in percent of their mean.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licop import spice, storage  # noqa: E402

CELL = "prim_sweep_cap_pair"
BIAS = 1.5           # V, above the capacitor's knee
FREQUENCY = 1e3      # Hz


class BenchError(RuntimeError):
    """A run whose figure cannot be trusted."""


def ports(netlist):
    """Port names of the cell's subcircuit, continuation lines included."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise BenchError(f"{netlist} holds no subcircuit {CELL}")
    return match.group(1).split()


def main():
    folder = Path(spice.setting("SIGNOFF_DIR"))
    header = spice.path_setting("SIGNOFF_HEADER")
    netlist = spice.path_setting("SIGNOFF_NETLIST")

    names = ports(netlist)
    plates = [name for name in names if re.fullmatch(r"C[12]_[0-9]+", name)]
    if len(plates) < 2 or len(plates) != len(names) - 1:
        raise BenchError(f"{CELL} should have C1_k and C2_k ports and one ground, "
                         f"got {' '.join(names)}")
    lines = ["pair matching", f".include {netlist.resolve()}",
             f"xdut {' '.join(names)} {CELL}"]
    for name in names:
        level = f"dc {BIAS} ac 1" if name in plates else "dc 0"
        lines.append(f"v{name.lower()} {name} 0 {level}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in plates:
        lines.append(f"let c = imag(-i(v{name.lower()})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"echo \"pairmatch.{name.lower()} = $&c\"")
    lines += [".endc", ".end"]
    figures = [f"pairmatch.{name.lower()}" for name in plates]
    values = spice.run(spice.compose("\n".join(lines), header=header), figures,
                       folder=folder / "ac", seed=None)

    pairs = {}
    for name in plates:
        side, index = name.split("_")
        pairs.setdefault(int(index), {})[side] = values[f"pairmatch.{name.lower()}"]
    if any(set(pair) != {"C1", "C2"} for pair in pairs.values()):
        raise BenchError(f"{CELL} has a plate without its partner")
    worst, where = storage.mismatch_pct([(pair["C1"], pair["C2"]) for _, pair in
                                         sorted(pairs.items())])
    smallest = min(min(pair.values()) for pair in pairs.values())
    print(f"pairs = {len(pairs)}")
    print(f"smallest_ff = {smallest * 1e15:.4f}")
    print(f"worst_pair = {sorted(pairs)[where]}")
    print(f"mismatch_pct = {worst:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, storage.StorageError, OSError) as error:
        print(f"pairmatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
