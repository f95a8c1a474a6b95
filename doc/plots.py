#!/usr/bin/env python3
"""Draws the calibration and search plots of doc/ from an array run's waves.raw.

Usage: python3 doc/plots.py RUN_FOLDER OUT_FOLDER
"""

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


# NGSPICE BINARY RAW FILE
def read_raw(path):
    data = path.read_bytes()
    marker = b"Binary:\n"
    start = data.index(marker) + len(marker)
    header = data[:start].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif line.startswith("Binary:"):
            in_variables = False
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise SystemExit(f"plots: cannot read the header of {path}")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
    values = values.reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    # linear interpolation between the two points around each crossing
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, at):
    return np.interp(at, time, signal)


def window(time, start, span):
    return (time >= start) & (time <= start + span)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    waves = read_raw(run / "waves.raw")
    time = waves["time"]
    vdd = float(np.max(waves["v(clk)"]))
    half = vdd / 2
    period = float(np.median(np.diff(rising_edges(time, waves["v(clk)"], half))))
    clock = rising_edges(time, waves["v(clk)"], half)
    searches = rising_edges(time, waves["v(xcore.eval_s)"], half)
    writes = rising_edges(time, waves["v(xcore.eval_w)"], half)
    if len(writes) < 2 or len(searches) < 12:
        raise SystemExit("plots: the run has no calibration followed by the pattern")

    def clock_before(t):
        return clock[clock <= t][-1]

    def code_at(t):
        bits = [sample(time, waves[f"v(code{b})"], t) > half for b in range(4)]
        return sum(int(bit) << b for b, bit in enumerate(bits))

    # ctrl's keys: A 0xC000 (bit 15 through SL), B 0x0000 (bit 14 through SLB), the full match
    # 0x4000 (SL14 high); a redone trial repeats A, so the kind is read from the search lines
    def search_kind(t):
        keep = window(time, t, 0.4 * period)
        sl15 = np.max(waves["v(xcore.sl15)"][keep]) > half
        sl14 = np.max(waves["v(xcore.sl14)"][keep]) > half
        if sl15 and sl14:
            return "A, bit 15"
        if not sl15 and not sl14:
            return "B, bit 14"
        if sl14:
            return "match"
        raise SystemExit(f"plots: search at {t * 1e9:.2f} ns has a key that ctrl never sends")

    # CALIBRATION: REPLICA MATCHLINE FOR EACH TRIAL, BETWEEN THE REPLICA WRITE AND THE FIRST USER WRITE
    calibration = [t for t in searches if writes[0] < t < writes[1]]
    span = 0.6 * period
    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(calibration)))
    codes = []
    for number, (t, colour) in enumerate(zip(calibration, colours)):
        edge = clock_before(t)
        keep = window(time, edge, span)
        code = code_at(edge + 0.2 * period)
        codes.append(code)
        kind = search_kind(t)
        if number >= len(calibration) - 3:
            kind = f"confirm {kind}"
        axis.plot((time[keep] - edge) * 1e9, waves["v(xcore.xrep.ml)"][keep], color=colour,
                  label=f"code {code}, {kind}")
        strobes = rising_edges(time[keep], waves["v(xcore.strobe)"][keep], half)
        for strobe in strobes[:1]:
            axis.axvline((strobe - edge) * 1e9, color=colour, linestyle=":", linewidth=0.8)
    keep = window(time, clock_before(calibration[0]), span)
    axis.plot((time[keep] - clock_before(calibration[0])) * 1e9, waves["v(vref)"][keep], "k--",
              label="VREF")
    axis.set_xlabel("time after clk rising (ns)")
    axis.set_ylabel("replica matchline (V)")
    axis.set_title("Calibration: replica matchline per trial, strobe dotted")
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "calibration.png")
    print("calibration codes tried:", " ".join(str(c) for c in codes))

    # SEARCH: FULL MATCH AND ONE-BIT MISMATCHES OF ENTRIES 0 AND 1
    # The pattern's searches after the first two writes: 0 full match of entry 0 (unmasked),
    # then entry 1's, the index pass from key 0 (entry 1 mismatches at bit 0), the upper pass
    # from P (entry 0 matches) and P with bit 15 flipped (entry 0 mismatches at bit 15).
    pattern = [t for t in searches if t > writes[1]]
    index_key0 = pattern[2]
    upper_p = pattern[18]
    upper_bit15 = pattern[19]
    cases = [
        (upper_p, "xr0", "match0", "full match (entry 0, key P)"),
        (upper_bit15, "xr0", "match0", "bit 15 mismatch (entry 0)"),
        (index_key0, "xr1", "match1", "bit 0 mismatch (entry 1, key 0)"),
    ]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), dpi=100, sharex=True)
    styles = [("tab:green", "-"), ("tab:red", "-"), ("tab:orange", "--")]
    for (t, row, output, label), (colour, style) in zip(cases, styles):
        edge = clock_before(t)
        keep = window(time, edge, span)
        x = (time[keep] - edge) * 1e9
        top.plot(x, waves[f"v(xcore.{row}.ml)"][keep], color=colour, linestyle=style, label=label)
        bottom.plot(x, waves[f"v({output})"][keep], color=colour, linestyle=style,
                    label=f"{output.upper()}, {label}")
    edge = clock_before(upper_bit15)
    keep = window(time, edge, span)
    x = (time[keep] - edge) * 1e9
    top.plot(x, waves["v(xcore.xrep.ml)"][keep], color="tab:blue", label="replica, 0x4000 against the bit-15 key")
    top.plot(x, waves["v(vref)"][keep], "k--", label="VREF")
    top.plot(x, waves["v(xcore.strobe)"][keep], color="grey", linewidth=0.8, label="STROBE")
    bottom.plot(x, waves["v(clk)"][keep], color="grey", linewidth=0.8, label="CLK")
    top.set_ylabel("matchline (V)")
    bottom.set_ylabel("output (V)")
    bottom.set_xlabel("time after clk rising (ns)")
    top.set_title(f"Searches at code {code_at(edge + 0.2 * period)}, each from its own clk edge")
    top.legend(fontsize=6, loc="lower left")
    bottom.legend(fontsize=6, loc="center right")
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "search.png")


if __name__ == "__main__":
    main()
