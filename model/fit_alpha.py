#!/usr/bin/env python3
"""Fit the temperature exponent alpha of the sensing path, N = G(P) T^alpha (T in kelvin), and commit it.

The sensor reports T = T_C (N_m / N_C)^(1/alpha) with one committed constant alpha, fitted at the typical corner
(the architecture, section "Top ports"), on codes at the tap that the trim picks, never on the core's delay from its
own input (the architecture, section "Error after trim"; design review R13). A code is the sensing edge less the
reference edge at code 0, in LSB (10 ns / 512):

    N(T) = (D_core(T) + offset(T)) / LSB

with D_core the core bench's delay from CKC to COUT at the trimmed tap (benches/core.py) and offset the paths bench's
C-path delay less the core's, against the D path at code 0 (benches/paths.sp, offset_ps, C later positive), each at
-20, 30 and 85 C.

The fit is anchored at the trim point, as the formula is: N_C is the code at 30 C, so alpha is the one constant that
makes the formula's worst temperature error over the other temperatures smallest,

    alpha = argmin_a  max_T | T_C (N(T) / N(T_C))^(1/a) - T |.

For a pure power law this is its exponent. The sensing path's law is not pure (its log-log slope is about 0.80 from
-20 to 30 C and 0.85 from 30 to 85 C at tt, PMOS-8u cell), so a least-squares fit of ln N on ln T, which does not
pass through the trim point, leaves a larger error at one end than at the other; the anchored fit balances the ends.

    --write model/alpha.json CORE PATHS   the committed constant from the core bench's tt result (CORE, as
                                          mk/core.mk writes it) and the paths bench's tt output at -20, 30 and 85 C
                                          (PATHS, `signoff sim ... paths --at temp=-20,30,85`), saying that it is
                                          generated and from what;
    --spread FILE...                      prints the core's path alpha per corner (least squares on its delays, as
                                          the core bench prints it) and the spread about the mid-range, in percent.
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


LSB = 10e-9 / 512   # s: the reference clock's period over 512
PATHS_TAP = 8       # the paths bench runs the core on tap 8 (MS8 high; benches/paths.sp)
T_TRIM = 30.0       # C: the trim point


def codes(delays, offsets):
    """Codes in LSB at each temperature: the core's delay plus the C path's offset at code 0 (both in s)."""
    if sorted(delays) != sorted(offsets):
        raise ValueError(f"delays at {sorted(delays)} C but offsets at {sorted(offsets)} C")
    return {t: (delays[t] + offsets[t]) / LSB for t in delays}


def temperature_error(a, values, t_trim=T_TRIM):
    """Worst |T_C (N/N_C)^(1/a) - T| in kelvin over the temperatures other than the trim point."""
    n_c, t_c = values[t_trim], t_trim + KELVIN
    return max(abs(t_c * (values[t] / n_c) ** (1 / a) - (t + KELVIN)) for t in values if t != t_trim)


def fit_anchored(values, t_trim=T_TRIM, lo=0.1, hi=3.0):
    """alpha that minimises the formula's worst temperature error, N_C taken at the trim point.

    Each temperature's error is zero at one alpha and grows on both sides of it, so the worst of them has one
    minimum: golden-section search on [lo, hi], then a check that it is not at an end (a law outside the range)."""
    if t_trim not in values or len(values) < 2 or any(not v > 0 for v in values.values()):
        raise ValueError(f"need positive values at the trim point {t_trim:g} C and one other temperature")
    g = (5 ** 0.5 - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    while b - a > 1e-7:
        if temperature_error(c, values, t_trim) < temperature_error(d, values, t_trim):
            b, d = d, c
            c = b - g * (b - a)
        else:
            a, c = c, d
            d = a + g * (b - a)
    best = (a + b) / 2
    if best - lo < 1e-4 or hi - best < 1e-4:
        raise ValueError(f"no alpha within {lo}-{hi} fits these values")
    return best


def spread(alphas):
    """Half the range of alpha over its mid-range, in percent."""
    hi, lo = max(alphas), min(alphas)
    return 100 * (hi - lo) / (hi + lo)


def read_paths(path):
    """The C path's offset at code 0 (s) at each temperature, from `signoff sim ... paths --at temp=-20,30,85`:
    one line 'paths WHERE: name=value, ...' a temperature, WHERE naming it (temp=-20 or tt_temp_-20.0)."""
    with open(path) as f:
        text = f.read()
    offsets = {}
    for m in re.finditer(r"^paths ([^:]*): (.*)$", text, re.M):
        where = re.search(r"temp[=_](-?\d+(?:\.\d+)?)", m.group(1))
        if not where:
            raise ValueError(f"{path}: a paths line names no temperature: {m.group(0)[:80]}")
        vals = dict(kv.split("=", 1) for kv in m.group(2).split(", ") if "=" in kv)
        try:
            offsets[float(where.group(1))] = float(vals["offset_ps"]) * 1e-12
        except (KeyError, ValueError) as e:
            raise ValueError(f"{path}: incomplete paths result at {where.group(1)} C ({e})") from None
    if sorted(offsets) != sorted(TEMPS.values()):
        raise ValueError(f"{path}: paths results at {sorted(offsets)} C, not at {sorted(TEMPS.values())} C")
    return offsets


def main(argv):
    if len(argv) >= 4 and argv[0] == "--write":
        out, src, paths = argv[1], argv[2], argv[3]
        corner, tap, delays = read_result(src)
        if corner != "tt":
            raise SystemExit(f"alpha is fitted at the typical corner, not {corner}")
        if tap != PATHS_TAP:
            raise SystemExit(f"the trim picks tap {tap}, but the paths bench runs tap {PATHS_TAP}: move the bench's select")
        offsets = read_paths(paths)
        n = codes(delays, offsets)
        a = fit_anchored(n)
        doc = {
            "generated_by": "model/fit_alpha.py from the core bench (benches/core.py) and the paths bench (benches/paths.sp) "
                            "at tt; do not edit, run `make alpha-json`",
            "alpha": round(a, 5),
            "corner": "tt",
            "source": "schematic",
            "tap": tap,
            "delays_ns": {f"{t:g}": round(d * 1e9, 5) for t, d in sorted(delays.items())},
            "offsets_ps": {f"{t:g}": round(o * 1e12, 3) for t, o in sorted(offsets.items())},
            "codes_lsb": {f"{t:g}": round(v, 3) for t, v in sorted(n.items())},
            "worst_error_c": round(temperature_error(a, n), 3),
            "fit": "codes N = (core delay at the trimmed tap + C-path offset at code 0) / LSB; alpha minimises the worst "
                   "|T_C (N/N_C)^(1/alpha) - T| over -20 and 85 C with N_C the 30 C code (anchored at the trim point); "
                   "worst_error_c is what the law's bend leaves at that alpha",
        }
        with open(out, "w") as f:
            json.dump(doc, f, indent=2)
            f.write("\n")
        print(f"alpha = {a:.5f}, worst error of the law's bend {temperature_error(a, n):.2f} C")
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
