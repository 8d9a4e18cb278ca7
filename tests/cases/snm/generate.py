"""Write the curve files of the snm measurement tests.

Run from the project root with `.venv/bin/python tests/cases/snm/generate.py`.
With `--bench FOLDER` it also refreshes the folder bench_tt_27 from a stand-alone
run of benches/snm.sp, keeping every fifth point of the 1 mV sweep.

The analytic butterflies are piecewise linear. Inverter A (Q forced, QB read) stays
at high until its input reaches a, falls with gain k to low and stays there.
Inverter B (QB forced, Q read) does the same from b. With equal gains the largest
square in lobe q0 has the side (high - (high - low) / k - b + k (a - low)) / (1 + k),
and lobe q1 the same with a and b exchanged, as long as the square touches the
flat part of one curve and the falling part of the other. The break points lie on
the 5 mV grid, so linear interpolation between samples is exact.
"""

import argparse
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STEP = 5e-3
SUPPLY = 0.9
FILES = {
    ("read", "q"): "snm_read_q.txt",
    ("read", "qb"): "snm_read_qb.txt",
    ("hold", "q"): "snm_hold_q.txt",
    ("hold", "qb"): "snm_hold_qb.txt",
}


def falling(sweep, start, gain, high, low):
    return np.clip(high - gain * (sweep - start), low, high)


def lobe_sides(a, b, gain, high, low):
    """Analytic sides of the lobes q0 and q1 of two equal-gain inverters."""
    top = high - (high - low) / gain
    q0 = (top - b + gain * (a - low)) / (1 + gain)
    q1 = (top - a + gain * (b - low)) / (1 + gain)
    return max(q0, 0.0), max(q1, 0.0)


def sweep(step=STEP, stop=SUPPLY):
    return np.round(np.arange(0.0, stop + step / 2, step), 9)


def pwl_pair(a, b, gain=4.0, high=SUPPLY, low=0.1, step=STEP):
    x = sweep(step)
    return (x, falling(x, a, gain, high, low)), (x, falling(x, b, gain, high, low))


def write_curve(path, forced, sweep_values, response):
    q, qb = (sweep_values, response) if forced == "q" else (response, sweep_values)
    lines = ["v-sweep v(xdut.q) v(xdut.qb)"]
    lines += [f"{s:.6g} {a:.6g} {c:.6g}" for s, a, c in zip(sweep_values, q, qb)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_case(folder, read, hold):
    folder.mkdir(parents=True, exist_ok=True)
    for condition, pair in (("read", read), ("hold", hold)):
        for forced, (x, y) in zip(("q", "qb"), pair):
            write_curve(folder / FILES[condition, forced], forced, x, y)


# hold butterfly shared by the read cases, 315 mV in both lobes
HOLD = dict(a=0.3, b=0.3, gain=4.0, low=0.0)

# read butterflies with their analytic lobes in mV
READ_CASES = {
    "pwl_under_80": (dict(a=0.100, b=0.305), (79.0, 284.0)),
    "pwl_over_80": (dict(a=0.100, b=0.295), (81.0, 276.0)),
    "pwl_q0_smaller": (dict(a=0.110, b=0.140), (120.0, 150.0)),
    "pwl_q1_smaller": (dict(a=0.140, b=0.110), (150.0, 120.0)),
    "pwl_q0_collapsed": (dict(a=0.050, b=0.600), (0.0, 530.0)),
}


def make_no_eye(root):
    # gain-less inverters give two curves on one line
    x = sweep()
    write_case(root / "no_eye", ((x, SUPPLY - x), (x, SUPPLY - x)), pwl_pair(**HOLD))


def make_bench(run_folder, root):
    target = root / "bench_tt_27"
    target.mkdir(parents=True, exist_ok=True)
    for name in FILES.values():
        lines = (Path(run_folder) / name).read_text().splitlines()
        (target / name).write_text("\n".join([lines[0]] + lines[1::5]) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(HERE), help="folder for the cases (default: beside this script)")
    parser.add_argument("--bench", help="run folder of benches/snm.sp at tt, 27 C, to copy into bench_tt_27")
    arguments = parser.parse_args()
    root = Path(arguments.out)

    hold = pwl_pair(**HOLD)
    for name, (parameters, lobes_mv) in READ_CASES.items():
        sides = lobe_sides(**parameters, gain=4.0, high=SUPPLY, low=0.1)
        if not np.allclose(np.array(sides) * 1e3, lobes_mv, atol=1e-6):
            raise SystemExit(f"{name}: the formula gives {sides}, the table {lobes_mv}")
        write_case(root / name, pwl_pair(**parameters), hold)
    make_no_eye(root)
    if arguments.bench:
        make_bench(arguments.bench, root)


if __name__ == "__main__":
    main()
