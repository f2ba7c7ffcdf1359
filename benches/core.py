#!/usr/bin/env python3
"""Core bench: the core alone at the tap that the trim selects, at -20, 30 and 85 C.

The trim rule (the architecture, section "Controller"): the selected tap is the last (largest) tap whose delay from
CKC to COUT lies below 60% of the 10 ns clock period at 30 C, with the corner's process and supply. The core muxes
only the taps that the trim can reach (its ports MSk/MSBk name them; the bench reads them from the `.subckt core`
line of the netlist). The bench finds the trim's tap from one 30 C run (the regulator settles on the first muxed tap
for 700 ns, then the mux steps through every further muxed tap, two periods each), then runs that tap at -20 and
85 C side by side, and prints

    tapK_30_ns                    CKC rising to COUT rising at every muxed tap K at 30 C (the trim's bounded search
                                  must find each of them within T/2 = 5 ns of the 6 ns reference)
    tap = M                       the trimmed tap
    tap_window_ns = ...           the largest distance of a muxed tap's delay from the 6 ns reference at 30 C
    delay_m20_ns, delay_30_ns, delay_85_ns    CKC rising to COUT rising at that tap
    resolution_c_per_lsb = ...    the largest temperature step per LSB (10 ns / 512 = 19.53 ps) of delay between
                                  -20/30 and 30/85 C
    alpha = ...                   least-squares exponent of D ~ T^alpha (T in kelvin) over the three temperatures
    power_uw = ...                the core's mean supply power at 30 C over two periods (regulator, line, mux,
                                  level shifters; VDD only: VREF carries no current)

Each deck includes $SIGNOFF_HEADER (models, corner, supply) and $SIGNOFF_NETLIST (the core, schematic or extracted),
runs in $SIGNOFF_DIR, and only the bench's own nodes (CKC, COUT, VREG) are read, so that the same deck serves the
extracted core. Before it measures, each run checks that the regulator has settled (over the last eight
edges before the scan, the mean delay of the last four agrees with that of the four before within 1 ps), and fails otherwise; a failed simulation also exits non-zero. Each run
is about 0.7-0.8 us of simulated time (on the extraction 13-16 minutes a run in CI on a62cd17, where the three
ran in turn). Run by signoff as a command bench
(cell core); by hand: `python3 benches/core.py --help`.
The stimulus follows the line's input stage: a pulse source with 60 ps edges through 50 Ohm and two sg13g2_inv_2
inverters; VREF is 1.00 V through 10 kOhm; EN and the one-hot selects come from ideal logic levels (bridges);
COUT drives the C path's mux leaf (nine tg on one node, one on) and a 4x inverter.
"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PERIOD = 10e-9                 # bench clock, 100 MHz
TRIM_LIMIT = 0.6 * PERIOD      # the trim keeps the last tap below 60% of the period
LSB = PERIOD / 512             # 19.53 ps
NTAPS = 24                     # cells in the line (the mux covers only the taps named by the core's ports)
TG_LEAF = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "xschem", "tg.spice")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
T_SETTLE = 700e-9              # the regulator's recovery from the line's start (checked: the last two edges agree); 500 ns left 1.5 ps at ss, 85 C
SCAN_DWELL = 20e-9             # each further tap of the 30 C scan is held two periods
REFERENCE = TRIM_LIMIT         # the trim's reference edge (N = 307, 6.0 ns); every muxed tap must lie within T/2 of it


# ---------------------------------------------------------------- measurement (product code, tested in tests/)
def mux_taps(netlist_text):
    """The taps that the core muxes, from its `.subckt core` line: MSk ports, k consecutive (the core makes each
    complement with its own kit gates). Returns the sorted list of k."""
    lines = [l for l in netlist_text.splitlines() if l.lower().split()[:2] == [".subckt", "core"]]
    if len(lines) != 1:
        raise ValueError(f"the netlist has {len(lines)} .subckt core lines, not one")
    ports = [p.lower() for p in lines[0].split()[2:]]
    ms = sorted(int(p[2:]) for p in ports if p[:2] == "ms" and p[2:].isdigit())
    if not ms:
        raise ValueError("the core has no MSk ports")
    if any(p[:3] == "msb" for p in ports):
        raise ValueError("the core takes no MSBk ports: it makes the complements itself (R23)")
    if ms != list(range(ms[0], ms[-1] + 1)) or ms[0] < 1 or ms[-1] > NTAPS:
        raise ValueError(f"the core's muxed taps are not one run of consecutive taps within 1..{NTAPS}: {ms}")
    return ms


def tap_window(delays, reference=REFERENCE):
    """The largest distance (s) of any tap's delay from the trim's reference edge; delays maps tap -> delay."""
    if not delays:
        raise ValueError("no tap delays")
    return max(abs(d - reference) for d in delays.values())


def edges(times, values, level, rising=True):
    """Times at which a waveform crosses level in the given direction, by linear interpolation between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs at least two samples and one value per time")
    out = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if any(math.isnan(x) for x in (a, b, times[i - 1], times[i])):
            raise ValueError("a waveform holds NaN")
        if times[i] < times[i - 1]:
            raise ValueError("waveform times must not go back")
        crossed = (a < level <= b) if rising else (a > level >= b)
        if crossed:
            out.append(times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a))
    return out


def delay_after(trig, targ, t_from, period=PERIOD):
    """Delay from the first trig edge at or after t_from to the first targ edge after it, which must come within
    one period (the tap scan switches taps while the line runs, so edges pair by time, not by count)."""
    starts = [t for t in trig if t >= t_from]
    if not starts:
        raise ValueError(f"no input edge after {t_from:.4g} s")
    c = starts[0]
    ends = [t for t in targ if t > c]
    if not ends or ends[0] - c >= period:
        raise ValueError(f"no output edge within one period of the input edge at {c:.4g} s")
    return ends[0] - c


def drift(delays):
    """Settling drift of a run of consecutive edge delays: the mean of the later half less the mean of the earlier
    half, in magnitude. The run must hold an even number of delays, at least two."""
    n = len(delays)
    if n < 2 or n % 2:
        raise ValueError("drift needs an even number of delays, at least two")
    h = n // 2
    return abs(sum(delays[h:]) / h - sum(delays[:h]) / h)


def average(times, values, t0, t1):
    """Time average of a sampled waveform over [t0, t1] (trapezoids, linear between samples)."""
    if not t1 > t0:
        raise ValueError("the window is empty")
    if not times or times[0] > t0 or times[-1] < t1:
        raise ValueError("the window lies outside the waveform")
    total = 0.0
    for i in range(1, len(times)):
        a, b = max(times[i - 1], t0), min(times[i], t1)
        if b <= a:
            continue
        slope = (values[i] - values[i - 1]) / (times[i] - times[i - 1])
        va = values[i - 1] + slope * (a - times[i - 1])
        vb = values[i - 1] + slope * (b - times[i - 1])
        total += (va + vb) / 2 * (b - a)
    return total / (t1 - t0)


def choose_tap(delays, limit=TRIM_LIMIT, last=NTAPS):
    """The trim's tap: the largest tap whose delay lies below limit. delays maps tap -> delay (seconds).

    The taps must be known around the answer: tap M below the limit, and tap M+1 known to be at or above it
    (or M the last tap that the trim can select, last). Delays must rise with the tap."""
    if not delays:
        raise ValueError("no tap delays")
    taps = sorted(delays)
    for a, b in zip(taps, taps[1:]):
        if not delays[b] > delays[a]:
            raise ValueError(f"tap {b} is not later than tap {a}")
    below = [t for t in taps if delays[t] < limit]
    if not below:
        raise ValueError("no known tap lies below the limit")
    m = max(below)
    if m != last and (m + 1) not in delays:
        raise ValueError(f"tap {m + 1} is not known, so tap {m} cannot be shown to be the last below the limit")
    return m


def predict_tap(delays, limit=TRIM_LIMIT, last=NTAPS):
    """A first guess of the trim's tap from two or more tap delays, taking the line as linear in the tap."""
    taps = sorted(delays)
    if len(taps) < 2:
        raise ValueError("two taps are needed to predict")
    a, b = taps[0], taps[-1]
    cell = (delays[b] - delays[a]) / (b - a)
    if cell <= 0:
        raise ValueError("the line's delay does not rise with the tap")
    m = a + math.floor((limit - delays[a]) / cell)
    return min(max(m, 1), last)


def resolution_c_per_lsb(delays, lsb=LSB):
    """Largest temperature step per LSB of delay between neighbouring temperatures. delays maps temp (C) -> s.

    A delay that does not rise with temperature has no resolution: the figure is then infinite."""
    if len(delays) < 2:
        raise ValueError("two temperatures are needed")
    temps = sorted(delays)
    worst = 0.0
    for a, b in zip(temps, temps[1:]):
        dd = delays[b] - delays[a]
        step = math.inf if dd <= 0 else (b - a) * lsb / dd
        worst = max(worst, step)
    return worst


def fit_alpha(delays):
    """Least-squares alpha in D = G T^alpha over the given temperatures (C), with T in kelvin."""
    if len(delays) < 2:
        raise ValueError("two temperatures are needed")
    xs = [math.log(t + 273.15) for t in delays]
    ys = []
    for t in delays:
        if not delays[t] > 0:
            raise ValueError("delays must be positive")
        ys.append(math.log(delays[t]))
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


def read_wrdata(path, names):
    """Read an ngspice wrdata file (time, value pairs for each vector, in the order given) into {name: (t, v)}."""
    cols = {n: ([], []) for n in names}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts or not parts[0][0] in "0123456789-+.":
                continue
            if len(parts) != 2 * len(names):
                raise ValueError(f"{path}: a row has {len(parts)} columns, not {2 * len(names)}")
            for i, n in enumerate(names):
                cols[n][0].append(float(parts[2 * i]))
                cols[n][1].append(float(parts[2 * i + 1]))
    if not cols[names[0]][0]:
        raise ValueError(f"{path}: no data")
    return cols


# ---------------------------------------------------------------- decks
def schedule(taps):
    """Select times: the first tap holds through the settling time, then each further tap for SCAN_DWELL."""
    return [(tap, 0.0 if i == 0 else T_SETTLE + (i - 1) * SCAN_DWELL) for i, tap in enumerate(taps)]


def select_source(k, sched, high):
    """PWL text for MSk (high=True) or its complement: high while tap k is selected, 100 ps edges (the bridges')."""
    on = [(t0, (sched[i + 1][1] if i + 1 < len(sched) else None)) for i, (tap, t0) in enumerate(sched) if tap == k]
    lv = lambda sel: ("{vdd}" if sel == high else "0")
    pts = [(0.0, lv(bool(on) and on[0][0] == 0.0))]
    for t0, t1 in on:
        if t0 > 0:
            pts += [(t0, lv(False)), (t0 + 100e-12, lv(True))]
        if t1 is not None:
            pts += [(t1, lv(True)), (t1 + 100e-12, lv(False))]
    if len(pts) == 1:
        return pts[0][1]
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in pts) + ")"


def leaf_include(netlist_text):
    """The .include of the tg leaf that the bench's load needs: the schematic core brings it, the flat extracted
    core does not."""
    has_tg = ".subckt tg " in netlist_text.lower() or "/tg.spice" in netlist_text
    return "" if has_tg else f'.include "{TG_LEAF}"\n'


def deck(header, netlist, vdd, taps, temp, out, t_stop, muxed, leaf=""):
    sched = schedule(taps)
    ms_src = "\n".join(f"vms{k} ms{k} 0 {select_source(k, sched, True)}" for k in muxed)
    pins_ms = " ".join(f"ms{k}" for k in muxed)
    load = "\n".join(f"xleaf{k} 0 leaf 0 vdd vdd 0 tg" for k in range(2, 10))
    return f"""core bench: taps {taps} at {temp:g} C
.include "{header}"
.include "{netlist}"
{leaf}.include "{STDCELLS}"
* 1 pA/V from every node to ground: without it the operating point was lost at ss, -20 C (NaN in gmin stepping)
.option rshunt=1e12
.temp {temp:g}
* clock: a 60 ps pulse through 50 Ohm and the line's input stage of two kit inverters
vck ck0 0 pulse(0 {{vdd}} 1n 60p 60p {PERIOD / 2 - 60e-12:.4g} {PERIOD:.4g})
rck ck0 ck1 50
xin1 ck2 ck1 vdd 0 sg13g2_inv_2
xin2 ckc ck2 vdd 0 sg13g2_inv_2
vdd vdd 0 {{vdd}}
* the core's own supply source, to read its current
vcore vddc 0 {{vdd}}
* the regulator's reference: 1.00 V through 10 kOhm, no load current
vref vr 0 1.0
rref vr vref 10k
ven en 0 {{vdd}}
{ms_src}
xdut ckc vref en {pins_ms} cout vreg vddc 0 core
* COUT's load: the C path's mux leaf (nine tg on one node, this one on) and a 4x-minimum inverter
xleaf1 cout leaf vdd 0 vdd 0 tg
{load}
xleafinv leafo leaf vdd 0 sg13g2_inv_4
.save v(ckc) v(cout) v(vreg) i(vcore)
.control
tran 100p {t_stop:.4g}
wrdata {out} v(ckc) v(cout) v(vreg) i(vcore)
.endc
.end
"""


def simulate(env, taps, temp, tag):
    """One run at temp: taps[0] through the settling time, then each further tap for SCAN_DWELL.
    Returns {tap: delay} and the settling check (the first tap's last two delays before the scan)."""
    folder = env["dir"]
    name = f"core_{tag}"
    out = os.path.join(folder, name + ".data")
    path = os.path.join(folder, name + ".sp")
    t_stop = T_SETTLE + 20e-9 + max(0, len(taps) - 1) * SCAN_DWELL
    with open(path, "w") as f:
        f.write(deck(env["header"], env["netlist"], env["vdd"], taps, temp, out, t_stop, env["muxed"], env["leaf"]))
    if os.path.exists(out):
        os.remove(out)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(done.stdout + done.stderr)
    bad = [l for l in (done.stdout + done.stderr).splitlines()
           if l.lower().startswith(("error", "fatal")) or "timestep too small" in l.lower() or "aborted" in l.lower()]
    if done.returncode != 0 or bad or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed on {path}: {bad[:2] or done.returncode}")
    w = read_wrdata(out, ["ckc", "cout", "vreg", "icore"])
    half = float(env["vdd"]) / 2
    ck, co = edges(*w["ckc"], half), edges(*w["cout"], half)
    # settling: the first tap's delay over the last 8 clock edges before T_SETTLE; the mean of the last four must
    # agree with the mean of the four before within 1 ps (single edges scatter by about +-1 ps from the time step
    # control alone, so edge-to-edge differences would read that scatter as drift)
    last8 = [delay_after(ck, co, T_SETTLE - (8 - i) * PERIOD) for i in range(8)]
    if drift(last8) > 1e-12:
        raise RuntimeError(f"{name}: the delay drifts by {drift(last8) * 1e12:.1f} ps over the last 80 ns before the scan: not settled")
    delays = {taps[0]: last8[-1]}
    power = -float(env["vdd"]) * average(*w["icore"], T_SETTLE - 2 * PERIOD, T_SETTLE)
    for tap, t0 in schedule(taps)[1:]:
        delays[tap] = delay_after(ck, co, t0 + PERIOD)
    return delays, power


def main(argv):
    if "--help" in argv:
        print(__doc__)
        return 0
    env = {}
    for key in ("header", "netlist", "dir", "vdd"):
        val = os.environ.get("SIGNOFF_" + key.upper())
        if not val:
            raise SystemExit(f"core bench: SIGNOFF_{key.upper()} is not set (run it through signoff)")
        env[key] = val
    with open(env["netlist"]) as f:
        text = f.read()
    env["muxed"] = mux_taps(text)
    env["leaf"] = leaf_include(text)
    # 30 C: settle on the first muxed tap, then step through every further muxed tap
    known, power = simulate(env, env["muxed"], 30.0, "30")
    for t in sorted(known):
        print(f"tap{t}_30_ns = {known[t] * 1e9:.5f}")
    tap = choose_tap(known, last=env["muxed"][-1])
    print(f"tap_window_ns = {tap_window(known) * 1e9:.5f}")
    delays = {30.0: known[tap]}
    # -20 and 85 C side by side: two decks that share nothing, each on its own thread of ngspice
    with ThreadPoolExecutor(2) as pool:
        runs = {t: pool.submit(simulate, env, [tap], t, f"{t:g}".replace("-", "m")) for t in (-20.0, 85.0)}
    for t, run in runs.items():
        delays[t] = run.result()[0][tap]
    print(f"tap = {tap}")
    print(f"delay_m20_ns = {delays[-20.0] * 1e9:.5f}")
    print(f"delay_30_ns = {delays[30.0] * 1e9:.5f}")
    print(f"delay_85_ns = {delays[85.0] * 1e9:.5f}")
    print(f"slope_cold_ps_per_c = {(delays[30.0] - delays[-20.0]) / 50 * 1e12:.3f}")
    print(f"slope_hot_ps_per_c = {(delays[85.0] - delays[30.0]) / 55 * 1e12:.3f}")
    print(f"alpha = {fit_alpha(delays):.4f}")
    print(f"resolution_c_per_lsb = {resolution_c_per_lsb(delays):.4f}")
    print(f"power_uw = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
