#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chop_settle.py    settling times from the waveforms of benches/chop_settle.sp
# ----------------------------------------------------------------------------
# Run by signoff after each run of the deck, in the project's root, with the
# run's folder in $SIGNOFF_DIR. For each change of mode (chop rising, chop
# falling, pd falling at the end of its pulse) it takes the stretch up to
# the next change and finds when out comes back within 1 mV of its final
# value for good:
#   chopped mode     at the strobes (sample rising); each phase of ph has
#                    its own final value, the mean of its last two strobes
#   continuous mode  at every point; the final value is the mean of out
#                    over the last 6.67 us (eight clk periods)
# A stretch that is still moving in its last two chop periods, has too few
# strobes, or an unknown core output fails the run.

import os
import sys
from pathlib import Path

TOLERANCE = 1e-3        # V
TAIL = 6.667e-6         # s, two chop periods at 1.2 MHz


class SettleError(Exception):
    pass


def read(path):
    names = ["out", "ref", "sample", "ph", "chop", "pd", "unknown"]
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(x) for x in fields]
        if len(values) != 2 * len(names):
            raise SettleError(f"{path.name}: a line of {len(values)} columns")
        rows.append(values)
    if len(rows) < 100:
        raise SettleError(f"{path.name}: only {len(rows)} points")
    time = [row[0] for row in rows]
    wave = {name: [row[2 * i + 1] for row in rows] for i, name in enumerate(names)}
    return time, wave


def edges(time, values, level, rising):
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] > level, values[i] > level
        if after != before and after == rising:
            found.append(time[i])
    return found


def settle_chopped(time, out, strobes, phase, start, end):
    inside = [(t, out[i], phase[i]) for t, i in strobes if start < t < end]
    if len(inside) < 8:
        raise SettleError(f"{len(inside)} strobes from {start * 1e6:.1f} us")
    final = {}
    for level in (True, False):
        values = [v for _, v, p in inside if p == level][-2:]
        if len(values) < 2:
            raise SettleError(f"too few strobes of one phase from {start * 1e6:.1f} us")
        if abs(values[1] - values[0]) > TOLERANCE / 4:
            raise SettleError(f"still moving at {end * 1e6:.1f} us")
        final[level] = sum(values) / 2
    bad = [k for k, (_, v, p) in enumerate(inside) if abs(v - final[p]) > TOLERANCE]
    if not bad:
        return inside[0][0] - start
    if bad[-1] >= len(inside) - 4:
        raise SettleError(f"not settled by {end * 1e6:.1f} us")
    return inside[bad[-1] + 1][0] - start


def settle_continuous(time, out, start, end):
    tail = [out[i] for i, t in enumerate(time) if end - TAIL <= t < end]
    if len(tail) < 4:
        raise SettleError(f"too few points before {end * 1e6:.1f} us")
    final = sum(tail) / len(tail)
    if max(tail) - min(tail) > TOLERANCE / 4:
        raise SettleError(f"still moving at {end * 1e6:.1f} us")
    last = None
    for i, t in enumerate(time):
        if start <= t < end and abs(out[i] - final) > TOLERANCE:
            last = t
    return 0.0 if last is None else last - start


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, wave = read(folder / "chop_settle.txt")
    vdd = max(wave["pd"])
    half = vdd / 2
    if max(wave["unknown"]) > half:
        raise SettleError("a core output was unknown")

    index = {t: i for i, t in enumerate(time)}
    strobes = [(t, index[t]) for t in edges(time, wave["sample"], half, True)]
    phase = [v > half for v in wave["ph"]]
    out = wave["out"]

    chop_up = edges(time, wave["chop"], half, True)
    chop_down = edges(time, wave["chop"], half, False)
    pd_up = edges(time, wave["pd"], half, True)
    pd_down = edges(time, wave["pd"], half, False)
    if len(chop_up) != 2 or len(chop_down) != 1 or len(pd_up) != 1 or len(pd_down) != 1:
        raise SettleError("the mode changes are not the deck's")
    end = time[-1]
    changes = [
        ("chop_up_first", chop_up[0], chop_down[0], True),
        ("chop_down", chop_down[0], chop_up[1], False),
        ("chop_up_running", chop_up[1], pd_up[0], True),
        ("pd_release", pd_down[0], end, True),
    ]
    figures = {}
    for name, start, stop, chopped in changes:
        if chopped:
            figures[name] = settle_chopped(time, out, strobes, phase, start, stop)
        else:
            figures[name] = settle_continuous(time, out, start, stop)

    toggle = max(figures["chop_up_first"], figures["chop_down"], figures["chop_up_running"])
    for name, value in figures.items():
        print(f"settle_{name}_us = {value * 1e6:.4g}")
    print(f"settle_toggle_us = {toggle * 1e6:.4g}")
    print(f"settle_pd_us = {figures['pd_release'] * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SettleError, KeyError, OSError, ValueError) as error:
        print(f"chop_settle: {error}", file=sys.stderr)
        sys.exit(1)
