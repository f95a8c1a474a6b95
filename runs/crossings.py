"""make crossings: the slice (no mismatch) and the dline bench at each corner of runs/crossings.toml.

Design review S4. A crossing passes when calibration ends without cal_fail, both data rows decide
right (search_errors = 0, errors = 0), ml_diff_mv meets the ml_difference row, t_search_ns meets
the search_delay row, and the delay line measures every code within its two own rows. A
calibration that saturates (code 15, cal_fail = 1) is printed and recorded as a failure.
"""

import argparse
import sys

import runlib

CONFIG = "runs/crossings.toml"
OUT = "build/runs/crossings"
SLICE_FIGURES = ("cal_code", "cal_fail", "search_errors", "errors", "ml_diff_mv", "t_search_ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", help="other corners of the configuration (the locked ones "
                        "too), with commas; default: the crossing corners of runs/crossings.toml")
    parser.add_argument("--record", action="store_true", help="append a record to doc/runs.md")
    args = parser.parse_args()

    corners = list(runlib.corners_of(CONFIG))
    known = runlib.corners_of(CONFIG, included=True)
    if args.corners:
        wanted = args.corners.split(",")
        unknown = [name for name in wanted if name not in known]
        if unknown:
            sys.exit(f"crossings: no corner {', '.join(unknown)} in {CONFIG}")
        corners = wanted
    limits = runlib.spec_limits(CONFIG)
    ml_min = limits["ml_difference"][1]
    t_max = limits["search_delay"][2]
    code15_max = limits["dline_code15"][2]
    ratio_max = limits["dline_step_ratio"][2]

    status, command, output = runlib.signoff_sim(CONFIG, ["slice", "dline"], corners, 0, OUT,
                                                 args.jobs)
    rows, failures, errors = [], [], []
    for corner in corners:
        problems = []
        try:
            s = runlib.read_figures(OUT, "slice", corner, need=SLICE_FIGURES)
        except runlib.RunError as error:
            errors.append(str(error))
            s = None
        try:
            d = runlib.read_figures(OUT, "dline", corner, need=("meas_failures",))
            if d["meas_failures"] == 0:
                d = runlib.read_figures(OUT, "dline", corner,
                                        need=("range_min_ns", "range_max_ns", "step_ratio"))
                d.setdefault("meas_failures", 0)
        except runlib.RunError as error:
            errors.append(str(error))
            d = None
        if s is not None:
            if s["cal_fail"] != 0:
                problems.append(f"cal_fail = 1 (code {runlib.fmt(s['cal_code'])}"
                                + (", saturated)" if s["cal_code"] == 15 else ")"))
            if s["search_errors"] != 0 or s["errors"] != 0:
                problems.append(f"search_errors = {runlib.fmt(s['search_errors'])}, "
                                f"errors = {runlib.fmt(s['errors'])}")
            if s["ml_diff_mv"] < ml_min:
                problems.append(f"ml_diff_mv {s['ml_diff_mv']:.1f} < {ml_min}")
            if s["t_search_ns"] > t_max:
                problems.append(f"t_search_ns {s['t_search_ns']:.3f} > {t_max}")
        if d is not None:
            if d["meas_failures"] != 0:
                problems.append(f"dline: {runlib.fmt(d['meas_failures'])} measures failed")
            else:
                if d["range_max_ns"] > code15_max:
                    problems.append(f"dline code 15 {d['range_max_ns']:.3f} ns > {code15_max}")
                if d["step_ratio"] > ratio_max:
                    problems.append(f"dline step ratio {d['step_ratio']:.2f} > {ratio_max}")
        if s is None or d is None:
            problems.append("run missing or incomplete")
        spec = known[corner]
        where = (f"{spec['process']} {spec['vdd']} V {spec['temp']} C VREF {spec['params']['vref']}"
                 f" res/cap {spec['res']}/{spec['cap']}")
        rows.append([
            corner, where,
            runlib.fmt(s["cal_code"]) if s else "-", runlib.fmt(s["cal_fail"]) if s else "-",
            runlib.fmt(s["search_errors"]) if s else "-", runlib.fmt(s["errors"]) if s else "-",
            runlib.fmt(s["ml_diff_mv"]) if s else "-", f"{s['t_search_ns']:.3f}" if s else "-",
            (f"{d['range_min_ns']:.3f} to {d['range_max_ns']:.3f}"
             if d and d["meas_failures"] == 0 else "-"),
            (f"{d['step_ratio']:.2f}" if d and d["meas_failures"] == 0 else "-"),
            "PASS" if not problems else "FAIL: " + "; ".join(problems)])
        if problems:
            failures.append(corner)

    header = ["corner", "where", "cal_code", "cal_fail", "search_errors", "errors", "ml_diff_mv",
              "t_search_ns", "dline range ns", "step ratio", "result"]
    lines = runlib.table(header, rows)
    if status != 0:
        errors.append(f"signoff sim exited with {status}")
    sys.exit(runlib.conclude("crossings", "make crossings (design review S4)", command,
                             ", ".join(corners), output, lines, failures, errors, args.record))


if __name__ == "__main__":
    main()
