# ----------------------------------------------------------------------------
# pump_stress.py   device stress of one pump run
# ----------------------------------------------------------------------------
"""Post script of the pump benches. signoff runs it after each run of the deck."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licop import stress  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pump_stress: SIGNOFF_DIR is not set; signoff sets it for a post script")
        return 1
    try:
        report = stress.measure_folder(folder)
    except stress.StressError as error:
        print(f"pump_stress: {error}")
        return 1

    for name, value in report.figures.items():
        print(f"{name} = {value:.6g}")
    for line in report.lines():
        print(line)

    # The waveforms of one point run to 200 MB. Kept, they took the project
    # past the 3 GB beyond which signoff's fault copies lack the built files,
    # and a fault's clean run was then simulated again, so they go once read.
    for raw in Path(folder).glob("stress_*.raw"):
        raw.unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
