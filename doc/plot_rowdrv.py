# ----------------------------------------------------------------------------
# plot_rowdrv.py   S2 line and held differential of both columns
# ----------------------------------------------------------------------------
"""Draws doc/rowdrv_tt.png from psc_shared and psc_split runs at tt, 27 C.

    signoff sim signoff/rowdrv.toml psc_shared --corner tt --at temp=27 --out build/study/psc_shared
    signoff sim signoff/rowdrv.toml psc_split --corner tt --at temp=27 --out build/study/psc_split
    python3 doc/plot_rowdrv.py build/study

The script runs each deck again in its own run folder with the measures
replaced by a waveform dump of row 15.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "rowdrv_tt.png"
ROW = 15
PROBES = [f"v(s2_{ROW})", f"v(xpa{ROW}.n2)", f"v(xpa{ROW}.n1)", f"v(xpb{ROW}.n2)",
          f"v(xpb{ROW}.n1)"]


def waves(study, variant):
    runs = sorted((Path(study) / f"psc_{variant}").resolve().glob(f"spec/psc_{variant}/tt_temp_27*"))
    if len(runs) != 1:
        raise SystemExit(f"expected one tt, 27 C run of psc_{variant} under {study}, "
                         f"found {len(runs)}")
    run = runs[0]
    lines = (run / "run.sp").read_text().splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise SystemExit(f"{run / 'run.sp'} has no control section")
    start, end = lines.index(".control"), lines.index(".endc")
    stop = next(line.split()[2] for line in lines[start:end] if line.startswith("tran "))
    control = [".control", f"tran 1n {stop} 0 50n", "wrdata plot.txt " + " ".join(PROBES),
               ".endc"]
    (run / "plot.sp").write_text("\n".join(lines[:start] + control + lines[end + 1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, capture_output=True,
                            text=True, timeout=1800)
    if result.returncode != 0 or not (run / "plot.txt").is_file():
        raise SystemExit(f"ngspice failed in {run}:\n{result.stdout[-2000:]}")
    data = numpy.loadtxt(run / "plot.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(PROBES):
        raise SystemExit(f"{run / 'plot.txt'} does not hold {len(PROBES)} waveforms")
    return {"time": data[:, 0] * 1e6,
            **{probe: data[:, 2 * index + 1] for index, probe in enumerate(PROBES)}}


def main(study):
    figure, axes = plt.subplots(2, 2, figsize=(10, 6), sharex=True)
    for column, variant in enumerate(("shared", "split")):
        data = waves(study, variant)
        time = data["time"]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, data[f"v(s2_{ROW})"], color="tab:blue")
        top.set_title(f"rowdrv16_{variant}, row {ROW}, tt 27 C")
        top.set_ylabel("S2 line (V)")
        driven = data[f"v(xpa{ROW}.n2)"] - data[f"v(xpa{ROW}.n1)"]
        twin = data[f"v(xpb{ROW}.n2)"] - data[f"v(xpb{ROW}.n1)"]
        bottom.plot(time, driven, label="S2 on the line")
        bottom.plot(time, twin, "--", label="twin, ideal S2")
        bottom.set_ylabel("V(N2) - V(N1) (V)")
        bottom.set_xlabel("time (us)")
        bottom.legend(loc="lower left")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/plot_rowdrv.py STUDY_FOLDER")
    sys.exit(main(sys.argv[1]))
