"""make study: the sweep of figure 7, the shmoo of figure 8 and the check of the failure-point search.

Every job runs in a worker process of its own with one ngspice instance of one thread and its own run
folder under the output folder. Seeds are fixed: sample n of a condition uses seed n. The raw figures
land in CSV files in the output folder, the plots and a short summary in the report folder.
"""

import argparse
import csv
import hashlib
import math
import pickle
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from ..benches import loads as attached
from ..measure.write import LEVEL_WINDOW_MV
from ..sizing import detector
from ..sizing.timing import TIMING
from . import search, variants, writes
from .variants import Condition
from .writes import Design

DRAWN = Design(detector.CC0_UNITS, detector.CS_UNITS, TIMING.sense_window)
SWEEP_CONDITIONS = (Condition("tt", "typ", -40), Condition("ss", "bcs", -40))
SWEEP_CS = (2, 3, 4)
SWEEP_WINDOWS = (1.5, 2.0, 2.5, 3.0)
SAMPLES = 100
WORKERS = 7

SHMOO_CC0 = (6, 7, 8, 9, 10)
SHMOO_CS = (2, 3, 4)
SHMOO_PROCESSES = (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("fs", "wcs"), ("sf", "bcs"),
                   ("ss", "bcs"), ("ff", "wcs"), ("fs", "bcs"), ("sf", "wcs"))
TEMPERATURES = (-40, 85)
SHMOO_SAMPLE_CONDITIONS = (Condition("tt", "typ", -40), Condition("tt", "typ", 85))
SHMOO_SAMPLES = 50
ASSIST_LIMIT = 0.14

CHECK_CONDITION = Condition("tt", "typ", -40)
CHECK_SAMPLES = 400
CHECK_SEED = 2026
CHECK_PARTS = 4
CHECK_ABOVE_FAILING_V = 0.045


class RunError(RuntimeError):
    """A study job without a value."""


def job_key(function, args, source=None, keywords=None):
    """What a job's result depends on: the job, its arguments and keywords and the slice's netlist."""
    source = Path(source or variants.SLICE)
    netlist = hashlib.sha256(source.read_bytes()).hexdigest() if source.is_file() else "no netlist"
    # a job without keywords keeps the key it had before jobs took any, and with it its kept result
    given = f" {sorted(keywords.items())!r}" if keywords else ""
    return f"{function.__module__}.{function.__name__}{args!r}{given} {netlist}"


def loaded(loads):
    """The keywords that give a job loads, none for a slice without them."""
    return {} if loads == attached.NONE else {"loads": loads}


def _call(job):
    """One job's result. A finished job leaves its result in its folder with its key, and a run started
    again on the same folder takes it from there only while the job, its arguments and keywords and
    the slice's netlist are the same. A job is (function, folder, args) or (function, folder, args,
    keywords)."""
    function, folder, args, *rest = job
    keywords = rest[0] if rest else {}
    key = job_key(function, args, keywords=keywords)
    kept = Path(folder) / "result.pickle"
    if kept.is_file():
        found = pickle.loads(kept.read_bytes())
        if isinstance(found, tuple) and len(found) == 2 and found[0] == key:
            return found[1]
    try:
        result = function(folder, *args, **keywords)
    except Exception as error:
        # a worker's exception loses its traceback across the process boundary
        raise RunError(f"{folder}: {error}\n{traceback.format_exc()}") from None
    kept.write_bytes(pickle.dumps((key, result)))
    return result


def run_jobs(jobs, workers):
    """Each (function, folder, args[, keywords]) job's result, in the order given; any failed job fails the run."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_call, jobs))


def write_csv(path, rows):
    if not rows:
        raise RunError(f"no rows for {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path):
    if not path.is_file():
        raise RunError(f"{path} is missing; run its part of the study first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RunError(f"{path} holds no rows")
    return rows


def assist_jobs(out, condition, design, samples, loads=attached.NONE):
    return [(writes.assist_sample, out / "runs" / design.slug / f"{condition.slug}_sample_{seed}",
             (Condition(condition.process, condition.passive, condition.temperature, seed), design), loaded(loads))
            for seed in range(1, samples + 1)]


def _rate(results):
    writes_run = 2 * len(results)
    fired = sum(result["fired"] for result in results)
    return fired, sum(result["failed"] for result in results), fired / writes_run


def _sigma(point):
    return "" if point is None else f"{point.distance:.3f}"


def _direction(point):
    return "" if point is None else " ".join(f"{value:+.3f}" for value in point.direction)


def sweep(out, workers, samples=SAMPLES, loads=attached.NONE):
    """Write yield and assist rate against CS and T_SEL at the present CC0, at each sweep condition."""
    designs = [Design(DRAWN.cc0_units, cs, window) for cs in SWEEP_CS for window in SWEEP_WINDOWS]
    keywords = loaded(loads)
    alone = run_jobs([(writes.unassisted_yield, out / "runs" / "unassisted" / condition.slug, (condition, DRAWN),
                       keywords) for condition in SWEEP_CONDITIONS], workers)
    searches, sample_jobs, keys = [], [], []
    for condition, unassisted in zip(SWEEP_CONDITIONS, alone):
        for design in designs:
            searches.append((writes.assisted_yield, out / "runs" / design.slug / f"{condition.slug}_search",
                             (condition, design, unassisted), keywords))
            sample_jobs += assist_jobs(out, condition, design, samples, loads)
            keys.append((condition, design, unassisted))
    results = run_jobs(searches + sample_jobs, workers)
    found, sampled = results[:len(searches)], results[len(searches):]
    rows = []
    for index, ((condition, design, unassisted), (point, evaluations)) in enumerate(zip(keys, found)):
        fired, failed, rate = _rate(sampled[index * samples:(index + 1) * samples])
        rows.append({
            "condition": condition.name, "cc0_units": design.cc0_units, "cs_units": design.cs_units,
            "tsel_ns": design.sense_window, "yield_sigma": _sigma(point), "yield_direction": _direction(point),
            "unassisted_sigma": _sigma(unassisted.point), "unassisted_direction": _direction(unassisted.point),
            "search_writes": evaluations, "samples": samples, "assisted_writes": fired, "failed_writes": failed,
            "assist_rate": f"{rate:.4f}",
        })
    write_csv(out / "sweep.csv", rows)
    return rows


def passes(missed, rates, levels_mv, vddh_peak_v, vddh_limit=None):
    """The shmoo's mark: no stressed write missed, every assist rate at most ASSIST_LIMIT, and, because
    the choice must meet every row, every assisted level inside the nbl_level window and VDDH under
    the vddh_peak row."""
    if not rates or not levels_mv:
        raise RunError("a shmoo point without assist rates or levels")
    limit = detector.vddh_peak_limit() if vddh_limit is None else vddh_limit
    low, high = LEVEL_WINDOW_MV
    return (missed == 0 and max(rates) <= ASSIST_LIMIT and all(low <= level <= high for level in levels_mv)
            and vddh_peak_v <= limit)


def shmoo_conditions():
    return [Condition(process, passive, temperature) for process, passive in SHMOO_PROCESSES
            for temperature in TEMPERATURES]


def shmoo(out, workers, window, samples=SHMOO_SAMPLES, loads=attached.NONE):
    """Each CC0 and CS at T_SEL window: every stressed write at every corner and crossing detected and
    completed within T_WL, the assist rate at most ASSIST_LIMIT, and the nbl_level and vddh_peak rows met."""
    conditions = shmoo_conditions()
    keywords = loaded(loads)
    points = run_jobs([(writes.failing_points, out / "runs" / "failing" / condition.slug, (condition, DRAWN),
                        keywords) for condition in conditions], workers)
    designs = [Design(cc0, cs, window) for cc0 in SHMOO_CC0 for cs in SHMOO_CS]
    stressed_jobs = [(writes.stressed_writes, out / "runs" / design.slug / f"{condition.slug}_stressed",
                      (condition, design, point), keywords) for design in designs
                     for condition, point in zip(conditions, points)]
    sample_jobs = [job for design in designs for condition in SHMOO_SAMPLE_CONDITIONS
                   for job in assist_jobs(out, condition, design, samples, loads)]
    results = run_jobs(stressed_jobs + sample_jobs, workers)
    stressed, sampled = results[:len(stressed_jobs)], results[len(stressed_jobs):]

    rows = []
    for index, design in enumerate(designs):
        figures = stressed[index * len(conditions):(index + 1) * len(conditions)]
        rates = []
        for position in range(len(SHMOO_SAMPLE_CONDITIONS)):
            start = (index * len(SHMOO_SAMPLE_CONDITIONS) + position) * samples
            rates.append(_rate(sampled[start:start + samples])[2])
        worst_time = max(figures, key=lambda item: item["time_ns"])
        row = {
            "cc0_units": design.cc0_units, "cs_units": design.cs_units, "tsel_ns": window,
            "missed": sum(item["missed"] for item in figures),
            "missed_at": " ".join(condition.slug for condition, item in zip(conditions, figures) if item["missed"]),
            "time_ns": f"{worst_time['time_ns']:.3f}",
            "nbl_highest_mv": f"{max(item['nbl_level_mv'] for item in figures):.1f}",
            "nbl_lowest_mv": f"{min(item['nbl_lowest_mv'] for item in figures):.1f}",
            "vddh_peak_v": f"{max(item['vddh_peak_v'] for item in figures):.4f}",
            "assist_delay_ns": f"{max(item['assist_delay_ns'] for item in figures):.3f}",
            "false_assist": sum(item["false_assist"] for item in figures),
        }
        for condition, rate in zip(SHMOO_SAMPLE_CONDITIONS, rates):
            row[f"assist_rate_{condition.temperature:g}"] = f"{rate:.4f}"
        levels = [float(row["nbl_highest_mv"]), float(row["nbl_lowest_mv"])]
        row["passes"] = int(passes(row["missed"], rates, levels, float(row["vddh_peak_v"])))
        rows.append(row)
    write_csv(out / "shmoo.csv", rows)
    write_csv(out / "failing_points.csv", [
        {"condition": condition.name, "wordline_0_v": point.wordline[0], "wordline_1_v": point.wordline[1],
         "pass_gate_0_mv": 1000 * point.pass_gate[0], "pass_gate_1_mv": 1000 * point.pass_gate[1]}
        for condition, point in zip(conditions, points)])
    return rows


def check_level(folder, condition, design, loads=attached.NONE):
    """The word line level just above the one at which the nominal cell's unassisted write fails."""
    from ..benches import stress
    slice_ = writes.bench(folder, condition, design, loads=loads)
    slice_.open()
    level, _ = stress.failing_wordline(slice_, 0)
    return round(level + CHECK_ABOVE_FAILING_V, 4)


def check(out, workers, samples=CHECK_SAMPLES, loads=attached.NONE):
    """The failure-point search's sigma against a brute-force draw of the six thresholds, at a word
    line lowered so far that failures are common."""
    keywords = loaded(loads)
    level = run_jobs([(check_level, out / "runs" / "check" / "level", (CHECK_CONDITION, DRAWN), keywords)], 1)[0]
    # fixed parts, so that the draws do not depend on the number of workers
    share = samples // CHECK_PARTS
    if share < 1:
        raise RunError(f"{samples} draws do not fill {CHECK_PARTS} parts")
    parts = [(writes.brute_force, out / "runs" / "check" / f"draw_{index}",
              (CHECK_CONDITION, DRAWN, level, share, CHECK_SEED + index), keywords) for index in range(CHECK_PARTS)]
    results = run_jobs([(writes.unassisted_yield, out / "runs" / "check" / "search",
                         (CHECK_CONDITION, DRAWN, 0, search.Settings(), level), keywords)] + parts, workers)
    point, failed = results[0].point, sum(results[1:])
    if point is None:
        raise RunError(f"the search found no failing write at a word line of {level} V")
    drawn = share * CHECK_PARTS
    probability = failed / drawn
    brute = -normal_quantile(probability) if 0 < probability < 1 else math.nan
    row = {"condition": CHECK_CONDITION.name, "wordline_v": level, "search_sigma": f"{point.distance:.3f}",
           "search_writes": results[0].evaluations, "draws": drawn, "failed": failed,
           "failure_probability": f"{probability:.4f}", "brute_force_sigma": f"{brute:.3f}",
           "search_probability": f"{0.5 * math.erfc(point.distance / math.sqrt(2)):.4f}"}
    write_csv(out / "check.csv", [row])
    return row


def normal_quantile(probability):
    """The standard normal quantile, by bisection of the complementary error function."""
    if not 0 < probability < 1:
        raise RunError(f"no quantile of a probability of {probability}")
    low, high = -10.0, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(-middle / math.sqrt(2)) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def scale(text):
    """A load's scale from the command line, a finite number of 0 or more."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not 0 <= value < math.inf:
        raise argparse.ArgumentTypeError(f"{text!r} is not a scale of 0 or more")
    return value


def study_loads(well, coupling, tiling=None):
    """The loads of the schematic slice at the given scales of the well's stated estimate and of the
    extracted coupling, NONE when both are 0."""
    tiling = attached.TILING if tiling is None else tiling
    found = attached.read_coupling(tiling).scaled(coupling) if coupling else None
    return attached.Loads(well * attached.estimate_ff(), found, "schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.study.run")
    parser.add_argument("part", choices=["sweep", "shmoo", "check"])
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--window", type=float, default=TIMING.sense_window,
                        help="T_SEL of the shmoo in ns, the slice's own unless given")
    parser.add_argument("--well", type=scale, default=0.0,
                        help="scale of the stated estimate of the VDDH well and its wiring, none unless given")
    parser.add_argument("--coupling", type=scale, default=0.0,
                        help=f"scale of the bit line coupling extracted into {attached.shown(attached.TILING)}, "
                             f"none unless given")
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = datetime.now(timezone.utc)
    try:
        loads = study_loads(args.well, args.coupling)
    except attached.LoadsError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    if loads != attached.NONE:
        print("\n".join(loads.notes()))
    if args.part == "sweep":
        rows = sweep(out, args.workers, loads=loads)
    elif args.part == "shmoo":
        rows = shmoo(out, args.workers, args.window, loads=loads)
    else:
        rows = [check(out, args.workers, loads=loads)]
    stamp = f"{started:%Y-%m-%d %H:%M} UTC"
    (out / f"{args.part}.stamp").write_text(f"python -m nemprim.study.run {' '.join(argv or sys.argv[1:])} "
                                            f"started {stamp}\n")
    for row in rows:
        print(", ".join(f"{key}={value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
