"""make slice-mc: the slice under mismatch at typical and slow, many samples (design review R5).

Runs `signoff sim` of the slice (signoff/ottmatchline.toml) with --samples N at each corner, then
reads spec/values.csv and every run's log and prints, per corner: the runs found, the least
decision margin (ml_diff_mv, with its sample), any search error, any cal_fail and the spread of
cal_code and t_search_ns. The slice deck prints no margin of the replica row itself, so none is
reported. A missing run, a crashed run or an absent figure fails the script.
"""

import argparse
import csv
import sys

import runlib

CONFIG = "signoff/ottmatchline.toml"
OUT = "build/runs/slice_mc"
FIGURES = ("cal_code", "cal_fail", "search_errors", "errors", "ml_diff_mv", "t_search_ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--corners", default="typical,slow")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT, help="folder of the runs (default %(default)s)")
    parser.add_argument("--summary-only", action="store_true",
                        help="read the runs already in --out, simulate nothing")
    parser.add_argument("--record", action="store_true", help="append a record to doc/runs.md")
    args = parser.parse_args()
    corners = args.corners.split(",")
    out = args.out
    ml_min = runlib.spec_limits(CONFIG)["ml_difference"][1]

    errors = []
    if args.summary_only:
        status, output = 0, ""
        command = f"python3 runs/slice_mc.py --summary-only --out {out}"
    else:
        status, command, output = runlib.signoff_sim(CONFIG, ["slice"], corners, args.samples,
                                                     out, args.jobs)
        if status != 0:
            errors.append(f"signoff sim exited with {status}")

    # signoff's own table of the rows, to cross-check the logs
    values = {}
    values_path = runlib.ROOT / out / "spec" / "values.csv"
    if not values_path.is_file():
        errors.append(f"{values_path.relative_to(runlib.ROOT)} is missing")
    else:
        with open(values_path) as handle:
            for entry in csv.DictReader(handle):
                values[entry["row"], entry["where"]] = float(entry["value"])

    rows, failing = [], []
    for corner in corners:
        runs = {}
        for k in range(1, args.samples + 1):
            try:
                runs[k] = runlib.read_figures(out, "slice", corner, k, need=FIGURES)
            except runlib.RunError as error:
                errors.append(str(error))
                continue
            listed = values.get(("ml_difference", f"{corner} sample {k}"))
            if listed is None:
                errors.append(f"values.csv has no ml_difference for {corner} sample {k}")
            elif abs(listed - runs[k]["ml_diff_mv"]) > 0.01 * max(1.0, abs(listed)):
                errors.append(f"{corner} sample {k}: values.csv {listed} and log "
                              f"{runs[k]['ml_diff_mv']} disagree")
        if not runs:
            rows.append([corner, f"0 of {args.samples}", "-", "-", "-", "-", "-", "-", "FAIL"])
            failing.append(corner)
            continue
        worst = min(runs, key=lambda k: runs[k]["ml_diff_mv"])
        search_errors = sum(f["search_errors"] for f in runs.values())
        errors_total = sum(f["errors"] for f in runs.values())
        cal_fails = [k for k, f in runs.items() if f["cal_fail"] != 0]
        codes = [f["cal_code"] for f in runs.values()]
        delays = [f["t_search_ns"] for f in runs.values()]
        bad = (len(runs) != args.samples or search_errors or errors_total or cal_fails
               or runs[worst]["ml_diff_mv"] < ml_min)
        rows.append([corner, f"{len(runs)} of {args.samples}",
                     f"{runs[worst]['ml_diff_mv']:.1f} (sample {worst})",
                     runlib.fmt(search_errors), runlib.fmt(errors_total),
                     (", ".join(f"sample {k}" for k in cal_fails) or "none"),
                     f"{runlib.fmt(min(codes))} to {runlib.fmt(max(codes))}",
                     f"{min(delays):.3f} to {max(delays):.3f}",
                     "FAIL" if bad else "PASS"])
        if bad:
            failing.append(corner)

    header = ["corner", "runs", "least ml_diff_mv", "search_errors", "errors", "cal_fail",
              "cal_code", "t_search_ns", "result"]
    lines = runlib.table(header, rows)
    lines.append(f"- ml_difference limit: at least {ml_min} mV; the replica's own margin is not "
                 "printed by benches/slice.sp.")
    sys.exit(runlib.conclude("slice-mc", f"make slice-mc SAMPLES={args.samples} (design review R5)",
                             command, ", ".join(corners), output, lines, failing, errors,
                             args.record))

if __name__ == "__main__":
    main()
