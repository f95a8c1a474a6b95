"""Shared helpers of the runs outside CI (make crossings, drift, replica-open, slice-mc).

Each script starts `signoff sim`, reads the figures that every ngspice run printed into its
run.log, judges them and, with --record, appends a dated record to doc/runs.md. A run folder,
a log or a figure that is missing, or a log that shows a crash, is an error: the script then
exits non-zero and no pass is printed.
"""

import datetime
import hashlib
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD_FILE = ROOT / "doc" / "runs.md"

# a figure line as the benches print it: "name = number" (ngspice print, Icarus $display)
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
# what ngspice writes when a run stops early
CRASH_MARKS = ("Timestep too small", "simulation(s) aborted", "run simulation(s) aborted",
               "Error: incomplete or empty netlist", "fatal error", "Segmentation fault")


class RunError(Exception):
    """A run that is missing, crashed or lacks a figure."""


def corners_of(config, included=False):
    """The [[corner]] tables of this configuration file by name; with included, of its includes too."""
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    if included and "include" in data:
        corners.update(corners_of(data["include"], True))
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return corners


def signoff_sim(config, benches, corners, samples, out, jobs, defines=()):
    """Run signoff sim, echo its output to the screen and to OUT.log.

    Returns its exit code, the command line and the whole output."""
    command = ["signoff", "sim", "-j", str(jobs), "--samples", str(samples), "--out", str(out)]
    for define in defines:
        command += ["-D", define]
    command += [str(config), *benches, "--corner", ",".join(corners)]
    print("$ " + " ".join(command), flush=True)
    log_path = ROOT / (str(out) + ".log")
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            log.write(line)
        process.wait()
    print(f"signoff sim exit code {process.returncode}", flush=True)
    return process.returncode, " ".join(command), log_path.read_text()


def netlists_of(output):
    """signoff's own line on which netlists it simulated (schematic or extracted)."""
    lines = [line.strip() for line in output.splitlines()
             if "Schematic of" in line or "xtracted" in line]
    if not lines:
        raise RunError("signoff sim printed no line naming the netlists it simulated")
    return lines[-1]


def run_folder(out, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    return ROOT / out / "spec" / bench / name


def read_figures(out, bench, corner, sample=None, need=()):
    """Figures of one run from its run.log; RunError when the run is missing, crashed or short."""
    folder = run_folder(out, bench, corner, sample)
    log = folder / "run.log"
    where = f"{bench} at {corner}" + ("" if sample is None else f" sample {sample}")
    if not log.is_file():
        raise RunError(f"{where}: no run log at {log.relative_to(ROOT)}")
    text = log.read_text(errors="replace")
    for mark in CRASH_MARKS:
        if mark in text:
            raise RunError(f"{where}: the log shows '{mark}' ({log.relative_to(ROOT)})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in need if name not in figures]
    if missing:
        raise RunError(f"{where}: figure(s) absent: {', '.join(missing)} ({log.relative_to(ROOT)})")
    seconds = re.findall(r"Total analysis time.*?([0-9.]+)\s*$", text, re.MULTILINE)
    figures["_cpu_s"] = float(seconds[-1]) if seconds else float("nan")
    return figures


def fmt(value, digits=1):
    if value is None:
        return "-"
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}f}"


def table(header, rows):
    """A Markdown table as text lines."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def git_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    if changed:
        diff = subprocess.run(["git", "diff", "HEAD"], cwd=ROOT, capture_output=True).stdout
        return (f"{head} with uncommitted changes (diff sha1 {hashlib.sha1(diff).hexdigest()[:10]})"
                f" to {', '.join(changed)}")
    return head


# the tree as the script started, compared with the tree when the record is written
START_STATE = git_state()


def record(title, command, corners, netlists, lines, verdict):
    """Append a dated record to doc/runs.md."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    end_state = git_state()
    text = [f"## {stamp}: {title}", "",
            f"- Command: `{command}`",
            f"- Commit at the start: {START_STATE}"
            + ("" if end_state == START_STATE else
               f"; at the end: {end_state} (the tree changed during the runs)"),
            f"- Corner(s): {corners}",
            f"- Netlists, as signoff sim said: {netlists}",
            f"- Verdict: **{verdict}**", ""]
    text += lines + [""]
    with open(RECORD_FILE, "a") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"recorded in {RECORD_FILE.relative_to(ROOT)}")


def conclude(name, title, command, corners, output, lines, failing, errors, record_it):
    """Print the result and its verdict, append the record if asked; return the exit status."""
    lines = lines + [f"- {error}" for error in errors]
    print("\n".join(lines))
    ok = not failing and not errors
    verdict = "PASS" if ok else f"FAIL ({', '.join(failing) or 'see errors'})"
    print(f"{name}: {verdict}")
    if record_it:
        try:
            netlists = netlists_of(output)
        except RunError as error:
            netlists, ok, verdict = str(error), False, "FAIL"
        record(title, command, corners, netlists, lines, verdict)
    return 0 if ok else 1


def spec_limits(config="signoff/ottmatchline.toml"):
    """Each [[spec]] row of a configuration and the files it includes: name -> (figure, min, max)."""
    rows = {}
    path = ROOT / config
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        rows.update(spec_limits(data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = (row["figure"], row.get("min"), row.get("max"))
    return rows
