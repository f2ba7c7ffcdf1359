#!/usr/bin/env python3
"""Fit the temperature exponent alpha of the core's delay, D = G(P) T^alpha (T in kelvin).

The sensor reports T = T_C (N_m / N_C)^(1/alpha) with one committed constant alpha, fitted at the typical corner
(the architecture, section "Top ports"). alpha is fitted on codes at the tap that the trim picks (the architecture,
section "Error after trim"): a code is the sensing edge less the reference edge at code 0, in LSB. With the copy of
the DLL's first cell ahead of the core in the C path (matching the cell ahead of TAP0 in the D path) and the C path
after COUT repeating the D path after the tap, code x LSB is the core's own delay from CKC to COUT at the trimmed tap,
less nothing. So what this script fits is that delay, as the core bench measures it (CKC rising to COUT rising at
-20, 30 and 85 C, tap trimmed at 30 C): the fit on codes and the fit on this delay are the same fit. This script reads the core bench's results (benches/core.py run through
`signoff sim ... core --corner C`, one file per corner, as mk/core.mk writes them) and

    --write model/alpha.json FILE   fits alpha by least squares on ln D against ln T at the corner in FILE (tt)
                                    and writes the committed constant, saying that it is generated and from what;
    --spread FILE...                prints alpha per corner and the spread about the mid-range, in percent.
"""
import json
import math
import re
import sys

KELVIN = 273.15
TEMPS = {"delay_m20_ns": -20.0, "delay_30_ns": 30.0, "delay_85_ns": 85.0}


def read_result(path):
    """The corner, tap and delays (s) from a `signoff sim` line 'core CORNER: name=value, ...'."""
    with open(path) as f:
        text = f.read()
    m = re.search(r"^core (\w+): (.*)$", text, re.M)
    if not m:
        raise ValueError(f"{path}: no result line of the core bench")
    vals = dict(kv.split("=", 1) for kv in m.group(2).split(", ") if "=" in kv)
    try:
        delays = {TEMPS[k]: float(vals[k]) * 1e-9 for k in TEMPS}
        tap = int(float(vals["tap"]))
    except (KeyError, ValueError) as e:
        raise ValueError(f"{path}: incomplete result ({e})") from None
    return m.group(1), tap, delays


def fit(delays):
    """Least-squares alpha of ln D = ln G + alpha ln T over the temperatures given (C -> s)."""
    if len(delays) < 2 or any(not d > 0 for d in delays.values()):
        raise ValueError("need two or more positive delays")
    xs = [math.log(t + KELVIN) for t in delays]
    ys = [math.log(delays[t]) for t in delays]
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)


def spread(alphas):
    """Half the range of alpha over its mid-range, in percent."""
    hi, lo = max(alphas), min(alphas)
    return 100 * (hi - lo) / (hi + lo)


def main(argv):
    if len(argv) >= 3 and argv[0] == "--write":
        out, src = argv[1], argv[2]
        corner, tap, delays = read_result(src)
        if corner != "tt":
            raise SystemExit(f"alpha is fitted at the typical corner, not {corner}")
        a = fit(delays)
        doc = {
            "generated_by": "model/fit_alpha.py from the core bench (benches/core.py) at tt; do not edit, run `make alpha-json`",
            "alpha": round(a, 5),
            "corner": "tt",
            "source": "schematic",
            "tap": tap,
            "delays_ns": {f"{t:g}": round(d * 1e9, 5) for t, d in sorted(delays.items())},
            "fit": "least squares of ln D on ln T, T in kelvin, D from CKC to COUT at the trimmed tap: the code at that tap "
                   "times the LSB, since the C path's copy of the DLL's first cell and its gates after COUT match the D "
                   "path's, so the code is the core's delay less nothing",
        }
        with open(out, "w") as f:
            json.dump(doc, f, indent=2)
            f.write("\n")
        print(f"alpha = {a:.5f}")
        return 0
    if len(argv) >= 2 and argv[0] == "--spread":
        rows = [read_result(p) for p in argv[1:]]
        alphas = []
        for corner, tap, delays in rows:
            a = fit(delays)
            alphas.append(a)
            print(f"alpha_{corner} = {a:.4f}   (tap {tap}; " +
                  ", ".join(f"{t:g} C {d * 1e9:.4f} ns" for t, d in sorted(delays.items())) + ")")
        print(f"alpha_spread_pct = {spread(alphas):.2f}")
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
