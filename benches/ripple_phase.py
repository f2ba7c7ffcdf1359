"""The C-D delay's shift under the supply ripple against the ripple's phase (R21), from two runs of
benches/ripple_phase.sp: one with the 40 mV square (dv = 0.04), one without (dv = 0), same deck, same clock.

    python3 benches/ripple_phase.py RIPPLE_LOG CLEAN_LOG

For each clock edge k the shift is (C - D) with ripple less (C - D) without, in ps and LSB (10 ns / 512); positive
means C later against D, so the code rises. The phase of an edge is its clock source's edge time less the last
ripple rising edge before it (the pulse's start), modulo 80 ns. The last two whole ripple periods are the table
(each phase twice); the worst phase is the one with the largest |mean shift|. Also printed, per phase: the C path's
parts (clkin stage C, rcell, core = the sensing line on VREG with its level shifters, cpath's gates) and the D path's
(clkin stage D, the rdll's line to TAP8, tapmux and pi to D), and VREG's move at the clock edge.

Figures:
  ripple_worst_phase_ns      phase of the worst edge (ns after the rising ripple edge)
  ripple_worst_shift_ps/lsb  its mean shift over the two periods (signed)
  ripple_plus20_shift_lsb    mean shift at the worst phase + 20 ns (mod 80)
  ripple_minus20_shift_lsb   mean shift at the worst phase - 20 ns (mod 80)
  ripple_periodic_ps         largest difference between the two periods at one phase (settling)
  ripple_core_ps, ripple_dline_ps, ripple_gates_ps   the worst phase's shift split into the core, the D line to
                             TAP8 (the DLL's taps), and the rest (clkin, rcell, cpath against tapmux and pi)
Cost (tt, one thread each, both runs at once): see the README's ripple row.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sertel_meas as sm      # noqa: E402

PERIOD_NS = 80.0
STEP_NS = 10.0
LSB_PS = sm.LSB_S * 1e12
FIELDS = ("tclk", "ckc", "ckr", "cout", "c", "ckd", "tap8", "tap9", "d", "vreg_mv", "vdd_mv")


def parse(text, name="run"):
    """Edge records {k: {field: value}} and the ripple's first rising edge (ns) from a run's log."""
    edges, rise = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["edge"]:
            if len(words) != 2 + len(FIELDS):
                raise sm.MeasureError(f"{name}: garbled edge line: {line!r}")
            try:
                k = int(words[1])
                values = dict(zip(FIELDS, (float(w) for w in words[2:])))
            except ValueError:
                raise sm.MeasureError(f"{name}: garbled edge line: {line!r}") from None
            if k in edges:
                raise sm.MeasureError(f"{name}: edge {k} twice")
            check_edge(name, k, values)
            edges[k] = values
        elif words[:2] == ["ripple_rise_ns", "="] and len(words) == 3:
            rise = float(words[2])
    if not edges:
        raise sm.MeasureError(f"{name}: no edge lines")
    if rise is None:
        raise sm.MeasureError(f"{name}: no ripple_rise_ns")
    return edges, rise


def check_edge(name, k, e):
    """Each path's edges in order and within two periods of their clock edge (ps): else they were paired wrongly."""
    order = (("ckc", "ckr", "cout", "c"), ("ckd", "tap8", "tap9"), ("tap8", "d"))
    for chain in order:
        times = [e[f] for f in chain]
        if not all(0 < a < b < 20000 for a, b in zip(times, times[1:])):
            raise sm.MeasureError(f"{name}: edge {k}: {'<'.join(chain)} out of order or range: {times}")
    if abs(e["tclk"] - (2.0 + STEP_NS * k)) > 1e-6:
        raise sm.MeasureError(f"{name}: edge {k} at {e['tclk']} ns, not 2 + 10 k")


def parts(e):
    """C - D and its parts (ps) of one edge record."""
    return {"cd": e["c"] - e["d"], "clkin_c": e["ckc"], "rcell": e["ckr"] - e["ckc"], "core": e["cout"] - e["ckr"],
            "cgates": e["c"] - e["cout"], "clkin_d": e["ckd"], "dline": e["tap8"] - e["ckd"],
            "dgates": e["d"] - e["tap8"], "vreg_mv": e["vreg_mv"]}


def shifts(ripple, clean):
    """Per edge: phase (ns) and every part's shift, ripple less clean; the runs must hold the same edges."""
    (er, rise), (ec, rise_c) = ripple, clean
    if rise != rise_c or sorted(er) != sorted(ec):
        raise sm.MeasureError("the two runs differ in their edges or their ripple timing")
    rows = []
    for k in sorted(er):
        if er[k]["tclk"] != ec[k]["tclk"]:
            raise sm.MeasureError(f"edge {k} at different times in the two runs")
        pr, pc = parts(er[k]), parts(ec[k])
        row = {key: pr[key] - pc[key] for key in pr}
        row["k"] = k
        row["phase"] = round((er[k]["tclk"] - 2.0 - (rise - 2.0)) % PERIOD_NS, 6)
        rows.append(row)
    return rows


def table(rows):
    """The last two whole periods: {phase: (row of the earlier period, row of the later one)}."""
    per = int(round(PERIOD_NS / STEP_NS))
    if len(rows) < 2 * per:
        raise sm.MeasureError(f"{len(rows)} edges, two periods ({2 * per}) needed")
    last = rows[-2 * per:]
    out = {}
    for a, b in zip(last[:per], last[per:]):
        if a["phase"] != b["phase"] or b["k"] - a["k"] != per:
            raise sm.MeasureError("the edges are not consecutive clock edges")
        out[a["phase"]] = (a, b)
    return out


def mean_of(pair, key):
    return (pair[0][key] + pair[1][key]) / 2


def worst(tab):
    """Phase with the largest |mean C-D shift| (the first of equals), its shift and the shifts 20 ns either side."""
    phase = max(sorted(tab), key=lambda p: abs(mean_of(tab[p], "cd")))
    side = {}
    for d in (20.0, -20.0):
        p = round((phase + d) % PERIOD_NS, 6)
        if p not in tab:
            raise sm.MeasureError(f"no edge at phase {p} ns")
        side[d] = mean_of(tab[p], "cd")
    return phase, mean_of(tab[phase], "cd"), side[20.0], side[-20.0]


def report(ripple, clean):
    rows = shifts(ripple, clean)
    tab = table(rows)
    out = ["phase_ns  shift_ps  shift_lsb  period1_ps period2_ps  clkin_c rcell core cgates  clkin_d dline dgates"
           "  dvreg_mv"]
    for p in sorted(tab):
        pair = tab[p]
        m = {key: mean_of(pair, key) for key in pair[0] if key not in ("k", "phase")}
        out.append(f"{p:8.0f} {m['cd']:9.2f} {m['cd'] / LSB_PS:10.3f} {pair[0]['cd']:10.2f} {pair[1]['cd']:10.2f}"
                   f"  {m['clkin_c']:7.2f} {m['rcell']:5.2f} {m['core']:6.2f} {m['cgates']:6.2f}"
                   f"  {m['clkin_d']:7.2f} {m['dline']:6.2f} {m['dgates']:6.2f}  {m['vreg_mv']:8.3f}")
    phase, s, plus, minus = worst(tab)
    pair = tab[phase]
    core, dline = mean_of(pair, "core"), mean_of(pair, "dline")
    figures = {
        "ripple_worst_phase_ns": phase,
        "ripple_worst_shift_ps": s,
        "ripple_worst_shift_lsb": s / LSB_PS,
        "ripple_plus20_shift_lsb": plus / LSB_PS,
        "ripple_minus20_shift_lsb": minus / LSB_PS,
        "ripple_periodic_ps": max(abs(a["cd"] - b["cd"]) for a, b in tab.values()),
        "ripple_core_ps": core,
        "ripple_dline_ps": -dline,
        "ripple_gates_ps": s - core + dline,
    }
    out += [f"{key} = {value:.4g}" for key, value in figures.items()]
    return out, figures


def main(argv):
    if len(argv) != 2:
        raise sm.MeasureError("usage: ripple_phase.py RIPPLE_LOG CLEAN_LOG")
    runs = []
    for name, path in zip(("ripple", "clean"), argv):
        text = Path(path).read_text(errors="replace")
        sm.check_log(name, text, path)
        runs.append(parse(text, name))
    lines, _ = report(*runs)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sm.MeasureError, OSError) as error:
        print(f"ripple_phase failed: {error}", file=sys.stderr)
        sys.exit(1)
