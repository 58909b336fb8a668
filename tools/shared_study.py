# ----------------------------------------------------------------------------
# shared_study.py   attempts at the shared-rail attenuation row
# ----------------------------------------------------------------------------
"""Runs the recorded attempts at shared_attenuates and prints their figures.

Each attempt is a distributed form of psc_shared: the 2000-row column as 16
groups of 125 rows along the shared VSS strap, each group one row of drivers
multiplied by 125 with 125 line loads, as in the attenuation study's
2000 x 2 model. The pixels are the extracted pixel8t of
`signoff extract signoff/rowdrv.toml pixel8t`.

    python tools/shared_study.py [--jobs 6] [--attempts 1,2,3]
"""

import argparse
import concurrent.futures
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import make_psc                                # noqa: E402
from licop import busres, spice                # noqa: E402
from licop.blocks import rowdriver             # noqa: E402

GROUPS = 16
PER_GROUP = 2000 // GROUPS
CPAR = 6e-15                  # per row segment, Table I of the study
EXTRACTED = ROOT / "build" / "extracted" / "pixel8t.spice"
FOLDER = ROOT / "build" / "shared_study"
TEMPS = (-40, 27, 85)

# The far groups' S2 lines settle through the whole strap, so transfer and
# the S1 and PC edge wait far longer than in psc_shared.
DRAWN = 3 * rowdriver.RAILS["VSSA"]

# attempt: (what changed, strap ohm per row, transfer and S1/PC edge in us)
ATTEMPTS = {
    1: ("distributed column, drawn strap (three 4 um chains bridged)", None, 30.0, 40.0),
    2: ("distributed column, the study's strap of Eq. (4), 0.46 ohm per row", 0.46, 60.0, 75.0),
    3: ("distributed column, drawn strap, S1 and PC falling 2 us after transfer ends",
        None, 30.0, 32.8),
}


def deck(segment, transfer, edge):
    """Deck text of one attempt."""
    if segment is None:
        segment = busres.resistance(busres.sheet_resistance("met1"),
                                    rowdriver.segment_length(), DRAWN)
    lines = ["shared_study: distributed shared-rail column",
             f".include {EXTRACTED}",
             make_psc.common(copies=PER_GROUP, load=f"{{{PER_GROUP}*cline}}", edge=edge,
                             transfer=transfer).rstrip(),
             f".param rroute={busres.route_resistance():.3f}",
             "RVDD     vdd_rail vddpad   {rroute}",
             "RVPC     vpc      vpcpad   {rroute}",
             "RVRSTL   vrstl    vrstlpad {rroute}",
             "RVSS     vss_pad  0        {rroute}"]
    previous = "vss_pad"
    for group in range(GROUPS):
        node = f"vss_{group}"
        lines.append(f"RSTRAP{group} {previous} {node} {PER_GROUP * segment:.4f}")
        lines.append(f"CPAR{group} {node} 0 {PER_GROUP * CPAR:.4g}")
        inputs = " ".join(f"{line.lower()}in" for line in rowdriver.LINES)
        outputs = " ".join(f"{line.lower()}_{group}" for line in rowdriver.LINES)
        lines += make_psc.wrap(f"XG{group} {inputs} {outputs} vdd_rail vboost_rail vpc vrstl "
                               f"{node} {node} {node} 0 rowdrv_copy")
        previous = node
    lines.append(".end")
    return "\n".join(lines) + "\n"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "rowdrv.limits.toml").read_text())
    return [(corner["process"], corner["vdd"], corner["params"]["vboost"])
            for corner in limits["corner"]]


def run(job):
    attempt, process, vdd, vboost, temp = job
    _, segment, transfer, edge = ATTEMPTS[attempt]
    text = spice.compose(deck(segment, transfer, edge), process, temp,
                         params={"vdd": vdd, "vboost": vboost})
    folder = FOLDER / f"attempt{attempt}" / f"{process}_{temp}"
    figures = spice.run(text, ("atten_pct", "atten_mv", "spike_mv"), folder=folder,
                        timeout=1800)
    return job, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/shared_study.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--attempts", default="1,2,3")
    args = parser.parse_args(argv)
    chosen = [int(item) for item in args.attempts.split(",")]

    if not EXTRACTED.is_file():
        subprocess.run(["signoff", "extract", "signoff/rowdrv.toml", "pixel8t"], cwd=ROOT,
                       check=True)
    if not EXTRACTED.is_file():
        raise SystemExit(f"no extracted pixel at {EXTRACTED}")

    jobs = [(attempt, *corner, temp) for attempt in chosen for corner in corners()
            for temp in TEMPS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for job, figures in pool.map(run, jobs):
            results[job] = figures

    print(f"{'attempt':<8} {'corner':<7} {'temp':>5} {'atten_pct':>10} {'atten_mv':>9} "
          f"{'spike_mv':>9}")
    for job in jobs:
        attempt, process, _, _, temp = job
        figures = results[job]
        print(f"{attempt:<8} {process:<7} {temp:>5} {figures['atten_pct']:>10.3f} "
              f"{figures['atten_mv']:>9.2f} {figures['spike_mv']:>9.1f}")
    for attempt in chosen:
        best = max(results[job]["atten_pct"] for job in jobs if job[0] == attempt)
        print(f"attempt {attempt}: {ATTEMPTS[attempt][0]}; best atten_pct {best:.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
