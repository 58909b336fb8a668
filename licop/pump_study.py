# ----------------------------------------------------------------------------
# pump_study.py   Optuna sizing study of the boost pump
# ----------------------------------------------------------------------------
"""Sizes the pump for the least MIM area that still meets its rows.

Each trial writes a schematic with licop.pump_circuit, runs benches/pump.sp
on it at the three hardest points through licop.spice (one ngspice thread
each, several trials at a time) and reads the device stress from the runs'
waveforms with licop.stress. The chosen point is written into
cells/pump_boost.spice and benches/pump_clock.inc.

    python -m licop.pump_study --trials 24 --jobs 6 --seed 5 --write
"""

import argparse
import concurrent.futures
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from licop import pump_circuit, spice

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "pump_study"
BENCH = ROOT / "benches" / "pump.sp"
CELL = ROOT / "cells" / "pump_boost.spice"
CLOCK = ROOT / "benches" / "pump_clock.inc"

# corner, temperature: the weakest pump, the hottest slow one, the fastest cold one
POINTS = (("ss", -40), ("ss", 85), ("ff", -40))
RAWS = ("stress_settle.raw", "stress_phases.raw", "stress_startup.raw")

# constraints
VOUT_MIN = 3.92
RIPPLE_MAX = 20.0
GATE_MAX = 5.5
DRAIN_MAX = 10.5
JUNCTION_MAX = 0.4

# search space
CF_PF = (3.0, 20.0)
RESERVOIR_PF = (300.0, 1500.0)
CLOCKS_MHZ = (20, 30, 40)
STAGES = (1, 2)


class StudyError(RuntimeError):
    """A trial that cannot be judged."""


@dataclass
class Result:
    """Figures of one trial over its points; None where a run gave none."""
    vout_v: float = None
    ripple_mv: float = None
    settle_us: float = None
    gate_v: float = None
    drain_v: float = None
    junction_v: float = None
    failures: list = field(default_factory=list)

    def violations(self):
        """Amount by which each constraint is missed, positive when missed."""
        if self.failures or None in (self.vout_v, self.ripple_mv, self.gate_v, self.drain_v,
                                     self.junction_v):
            return [1.0, 1.0, 1.0, 1.0, 1.0]
        return [VOUT_MIN - self.vout_v,
                (self.ripple_mv - RIPPLE_MAX) / 1000,
                self.gate_v - GATE_MAX,
                self.drain_v - DRAIN_MAX,
                self.junction_v - JUNCTION_MAX]

    def feasible(self):
        return all(value <= 0 for value in self.violations())


def combine(results):
    """Worst of each figure over the points: least vout, greatest of the rest."""
    total = Result()
    for result in results:
        total.failures += result.failures
    for name, pick in (("vout_v", min), ("ripple_mv", max), ("settle_us", max),
                       ("gate_v", max), ("drain_v", max), ("junction_v", max)):
        values = [getattr(result, name) for result in results]
        if not values or any(value is None for value in values):
            setattr(total, name, None)
        else:
            setattr(total, name, pick(values))
    return total


# ============================================================================
# One run
# ============================================================================

def deck(schematic_path, clock_path):
    """benches/pump.sp with its includes pointed at a trial's files."""
    text = BENCH.read_text()
    if ".include pump_clock.inc" not in text:
        raise StudyError(f"{BENCH} no longer includes pump_clock.inc")
    lines = text.splitlines()
    lines[1:1] = [f".include {schematic_path}"]
    return "\n".join(lines).replace(".include pump_clock.inc",
                                    f".include {clock_path}") + "\n"


def clock_text(mhz):
    return ("* " + "-" * 76 + "\n* pump_clock.inc   master clock of the pump benches\n"
            "* " + "-" * 76 + f"\n* Written by python -m licop.pump_study.\n"
            f".param fclk={mhz:g}e6\n")


def run_point(folder, corner, temp):
    """Figures of benches/pump.sp at one point of a trial folder."""
    from licop import stress
    text = spice.compose(deck(folder / "pump_boost.spice", folder / "pump_clock.inc"), corner,
                         temp, params={"vdd": 3.3})
    place = folder / f"{corner}_{temp}"
    result = Result()
    try:
        figures = spice.run(text, folder=place, timeout=3600)
    except spice.SpiceError as error:
        result.failures.append(f"{corner} {temp}: {str(error).splitlines()[0]}")
        return result
    result.vout_v = figures.get("vout_v")
    result.ripple_mv = figures.get("ripple_mv")
    result.settle_us = figures.get("settle_us")
    if result.vout_v is None:
        result.failures.append(f"{corner} {temp}: no vout_v (no trim code near 4.0 V)")
    try:
        worst = stress.measure_folder(place).figures
    except (stress.StressError, OSError) as error:
        result.failures.append(f"{corner} {temp}: stress: {error}")
        return result
    result.gate_v = worst["stress_gate_v"]
    result.drain_v = worst["stress_drain_v"]
    result.junction_v = worst["junction_fwd_v"]
    for name in RAWS:
        (place / name).unlink(missing_ok=True)
    return result


def submit(pool, number, sizes, mhz):
    """Start the three points of a trial; returns their futures."""
    folder = FOLDER / f"trial{number:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump_boost.spice").write_text(
        pump_circuit.schematic(sizes, source="python -m licop.pump_study"))
    (folder / "pump_clock.inc").write_text(clock_text(mhz))
    return [pool.submit(run_point, folder, corner, temp) for corner, temp in POINTS]


# ============================================================================
# Study
# ============================================================================

def suggest(trial):
    sizes = pump_circuit.Sizes(
        cf_pf=round(trial.suggest_float("cf_pf", *CF_PF, log=True), 2),
        reservoir_pf=round(trial.suggest_float("reservoir_pf", *RESERVOIR_PF, log=True), 1),
        stages=trial.suggest_categorical("stages", STAGES))
    mhz = trial.suggest_categorical("clock_mhz", CLOCKS_MHZ)
    return sizes, mhz


def study(trials, jobs, seed):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(
        seed=seed, n_startup_trials=min(8, trials),
        constraints_func=lambda trial: trial.user_attrs["violations"])
    chosen = optuna.create_study(direction="minimize", sampler=sampler)
    # the feasibility run of the plan is the first trial
    chosen.enqueue_trial({"cf_pf": 5.0, "reservoir_pf": 750.0, "stages": 1, "clock_mhz": 40})
    records = []
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        # trials in pairs, each with its three points, so six runs share the cores
        for start in range(0, trials, 2):
            batch = []
            for number in range(start, min(start + 2, trials)):
                trial = chosen.ask()
                sizes, mhz = suggest(trial)
                try:
                    sizes.check()
                    points = submit(pool, number, sizes, mhz)
                except ValueError as error:
                    points = error
                batch.append((number, trial, sizes, mhz, points))
            for number, trial, sizes, mhz, points in batch:
                if isinstance(points, ValueError):
                    result = Result(failures=[str(points)])
                else:
                    result = combine([future.result() for future in points])
                area = pump_circuit.mim_area_um2(sizes)
                trial.set_user_attr("violations", result.violations())
                chosen.tell(trial, area)
                records.append({"trial": number, "cf_pf": sizes.cf_pf,
                                "reservoir_pf": sizes.reservoir_pf, "stages": sizes.stages,
                                "clock_mhz": mhz, "mim_um2": round(area),
                                "vout_v": result.vout_v, "ripple_mv": result.ripple_mv,
                                "settle_us": result.settle_us, "gate_v": result.gate_v,
                                "drain_v": result.drain_v, "junction_v": result.junction_v,
                                "feasible": result.feasible(), "failures": result.failures})
                print(format_record(records[-1]), flush=True)
    return records


def best(records):
    """Feasible record of least MIM area."""
    feasible = [record for record in records if record["feasible"]]
    if not feasible:
        raise StudyError("no trial met every constraint")
    return min(feasible, key=lambda record: (record["mim_um2"], record["trial"]))


def choose(records):
    """The chosen record, and a note that names any constraint it misses.

    Where no trial meets every constraint, the least area is taken among the
    trials that meet all but the junction limit, and that limit is named as
    missed.
    """
    try:
        return best(records), ""
    except StudyError:
        pass
    others = [record for record in records
              if not record.get("failures")
              and None not in (record["vout_v"], record["ripple_mv"], record["gate_v"],
                               record["drain_v"], record["junction_v"])
              and record["vout_v"] >= VOUT_MIN and record["ripple_mv"] <= RIPPLE_MAX
              and record["gate_v"] <= GATE_MAX and record["drain_v"] <= DRAIN_MAX]
    if not others:
        raise StudyError("no trial met the output, ripple, gate and drain constraints")
    chosen = min(others, key=lambda record: (record["mim_um2"], record["trial"]))
    least = min(record["junction_v"] for record in others)
    return chosen, (f"no trial met the {JUNCTION_MAX} V junction limit (least "
                    f"{least:.3f} V of the trials that meet the other constraints); the "
                    f"chosen trial reaches {chosen['junction_v']:.3f} V")


def format_record(record):
    def show(value, digits):
        return "-" if value is None else f"{value:.{digits}f}"
    return (f"{record['trial']:>3} {record['cf_pf']:>6.2f} {record['reservoir_pf']:>7.1f} "
            f"{record['stages']:>2} {record['clock_mhz']:>3} {record['mim_um2']:>7} "
            f"{show(record['vout_v'], 3):>6} {show(record['ripple_mv'], 1):>6} "
            f"{show(record['settle_us'], 2):>5} {show(record['gate_v'], 2):>5} "
            f"{show(record['drain_v'], 2):>5} {show(record['junction_v'], 2):>5} "
            f"{'yes' if record['feasible'] else 'no':>3}")


def write(record):
    sizes = pump_circuit.Sizes(cf_pf=record["cf_pf"], reservoir_pf=record["reservoir_pf"],
                               stages=record["stages"])
    CELL.write_text(pump_circuit.schematic(sizes, source="python -m licop.pump_study"))
    CLOCK.write_text(clock_text(record["clock_mhz"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m licop.pump_study")
    parser.add_argument("--trials", type=int, default=24)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--seed", type=int, default=5)
    parser.add_argument("--write", action="store_true",
                        help="write the chosen point into cells/ and benches/")
    parser.add_argument("--records", type=Path,
                        help="choose from the trials.json of an earlier study instead of running")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.jobs < 1:
        parser.error("--trials and --jobs must be at least 1")

    print("  # cf_pf res_pf st MHz mim_um2 vout_v rip_mv set_us gate_v drain_v junc_v ok")
    if args.records:
        records = json.loads(args.records.read_text())
        for record in records:
            print(format_record(record))
    else:
        records = study(args.trials, args.jobs, args.seed)
        FOLDER.mkdir(parents=True, exist_ok=True)
        (FOLDER / "trials.json").write_text(json.dumps(records, indent=1))
    chosen, note = choose(records)
    print(f"chosen: trial {chosen['trial']}")
    if note:
        print(f"note: {note}")
    if args.write:
        write(chosen)
        print(f"wrote {CELL} and {CLOCK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
