"""Command bench `sensor`: the whole SERTEL sensor on transistors, from EN, at one corner.

Three whole-sensor runs at the corner's process and supply (architecture, "Verification map and simulation budget"):
  trim  at 30 C, TRIM = 1: DLL lock from reset, the bounded search of the sensing tap M_C, the first single code N_C;
  cold  at -20 C and hot at 85 C, TRIM = 0, with a tap loaded through M_IN/LOAD before EN, to the first single code.
The measure runs start beside the trim run with the tap that a short run of the core alone predicts (benches/core.py,
the trim rule at 30 C, the C path's offset at code 0 from model/alpha.json included); where the core's delay at that
tap or the next lies within 2 LSB of the trim's threshold, they start at both candidate taps (R24). If the trim then
picks a tap that none started with, they are run again with it.
  At tt two more measure runs start with them: the ripple bench's clean run and its run of restarts under the 40 mV
  12.5 MHz square (benches/ripple.py), whose worst-cycle codes are the ripple row's.
  At ss and ff each measure run, after its first code, moves its supply to the other end of 1.14-1.26 V (a 20 ns
  ramp) and, once VREG has settled, a LOAD pulse restarts the conversion: that code is the supply row's (R24).

Prints (figures of rows resolution, first_code, power, function_tt, function, ripple, dc_supply):
  first_code_us         the slowest of the three runs from EN to the first CODE_VALID
  residual_lsb          the largest |sensing edge - reference edge at the found code| at bbpd_m, in LSB
  power_mw              supply power while converting, from the search's start, trim run (30 C)
  resolution_c_per_lsb  the largest temperature step per code between -20/30/85 C
  abs_error_c           the largest |T from T = T_C (N_m/N_C)^(1/alpha) - true T| at -20 and 85 C
  ripple_shift_lsb, ripple_edge_lsb, ripple_edge_any_lsb, ...  (tt) the ripple bench's figures (benches/ripple.py)
  supply_shift_lsb      (ss, ff) the largest |code at the other supply end - first code| of the measure runs
  cpu_min_RUN, wall_min_RUN, sim_us_RUN  each run's CPU minutes (the kernel's count for the ngspice process), its
                        wall-clock minutes (ngspice's rusage) and its simulated length, RUN = trim, cold, hot
alpha is the committed constant of model/alpha.json (its generator is model/fit_alpha.py).
The core is simulated as signoff supplies it: the drawn core's extraction, which sertel.toml names.
"""
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core                   # noqa: E402
import ripple as rp           # noqa: E402
import sertel_meas as sm      # noqa: E402
import sertel_run as sr       # noqa: E402

SUPPLY_ENDS = (1.14, 1.26)    # the supply row's range
SUPPLY_CORNERS = ("ss", "ff")  # the supply row is held at the slow and fast corners
RIPPLE_CORNERS = ("tt",)       # the ripple row at typical
MARGIN_LSB = 2.0               # a predicted tap this close to the trim's threshold gets its neighbour's runs too


def other_end(vdd):
    """The end of 1.14-1.26 V farther from the corner's supply."""
    return max(SUPPLY_ENDS, key=lambda v: abs(v - vdd))


def candidate_taps(delays, limit, last, margin):
    """The taps that the trim may choose, from the core's delays at 30 C (tap -> s): the last tap below limit, and
    the neighbour across the threshold where the delay of either lies within margin of it (R24)."""
    m = core.choose_tap(delays, limit=limit, last=last)
    taps = [m]
    if limit - delays[m] < margin and m - 1 in delays:
        taps.append(m - 1)
    if m + 1 in delays and delays[m + 1] - limit < margin:
        taps.append(m + 1)
    return taps


def predicted_taps(folder, vdd):
    """The trim's candidate taps as a short run of the core alone at 30 C predicts them."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist, "dir": str(folder), "vdd": str(vdd),
           "muxed": core.mux_taps(text), "leaf": core.leaf_include(text)}
    folder.mkdir(parents=True, exist_ok=True)
    delays, _ = core.simulate(env, env["muxed"], 30.0, "predict")
    offset = json.loads((sr.ROOT / "model/alpha.json").read_text())["offsets_ps"]["30"] * 1e-12
    return candidate_taps(delays, core.TRIM_LIMIT - offset, env["muxed"][-1], MARGIN_LSB * sm.LSB_S)


def measure_runs(m, vdd, corner):
    move = other_end(vdd) if corner in SUPPLY_CORNERS else 0.0
    cold = sr.Run(f"cold_m{m}", -20.0, vdd, trim=False, m_in=m, vdd_after=move, codes=2 if move else 1)
    hot = sr.Run(f"hot_m{m}", 85.0, vdd, trim=False, m_in=m, vdd_after=move, codes=2 if move else 1)
    return [cold, hot] + (rp.runs(m, vdd) if corner in RIPPLE_CORNERS else [])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    guesses = predicted_taps(folder / "predict", vdd)
    print(f"# the core alone predicts the trim's tap M = {guesses[0]}"
          + (f", with {guesses[1]} within {MARGIN_LSB:g} LSB of the threshold" if len(guesses) > 1 else ""),
          file=sys.stderr)
    ripple = corner in RIPPLE_CORNERS
    trim = sr.Run("trim30", 30.0, vdd, trim=True)
    runs = [trim] + [r for m in guesses for r in measure_runs(m, vdd, corner)]
    started = {run.name: (run, sr.simulate(run, folder / run.name)) for run in runs}
    try:
        a = sr.finish(trim, folder / trim.name, started["trim30"][1])
        for name, (run, process) in started.items():
            if run.name != "trim30" and run.m_in != a.m:
                process.kill()
                process.wait()
        if a.m not in guesses:
            print(f"# the trim chose M = {a.m}: the measure runs start again with it", file=sys.stderr)
            for run in measure_runs(a.m, vdd, corner):
                started[run.name] = (run, sr.simulate(run, folder / run.name))
        b, c = (sr.finish(started[n][0], folder / n, started[n][1]) for n in (f"cold_m{a.m}", f"hot_m{a.m}"))
        if ripple:
            clean, restarts = (sr.finish(started[n][0], folder / n, started[n][1])
                               for n in (f"clean_m{a.m}", f"ripple_m{a.m}"))
    finally:
        for run, process in started.values():
            if process.poll() is None:
                process.kill()
    for r, temp in ((a, 30), (b, -20), (c, 85)):
        print(f"# {r.name}: {temp} C, M = {r.m}, codes = {r.codes}, first code at {r.first_code_us:.3f} us, "
              f"residual {r.residual_lsb:+.2f} LSB, {r.sim_us:.3f} us simulated in {r.cpu_min:.1f} CPU-min "
              f"({r.wall_min:.1f} min of wall time, {r.points_per_ns:.0f} points a ns, {r.rejected_pct:.0f}% rejected)",
              file=sys.stderr)
    for r in (b, c):
        if r.m != a.m:
            raise sm.MeasureError(f"{r.name} measured with M = {r.m}, the trim chose {a.m}")
    alpha = json.loads((sr.ROOT / "model/alpha.json").read_text())["alpha"]
    temps = {r.name: sm.temperature_c(r.code, a.code, alpha) for r in (b, c)}
    errors = [temps[b.name] + 20.0, temps[c.name] - 85.0]
    print(f"m_trim = {a.m}")
    print(f"code_30c = {a.code}")
    print(f"code_m20c = {b.code}")
    print(f"code_85c = {c.code}")
    print(f"temp_m20c = {temps[b.name]:.2f}")
    print(f"temp_85c = {temps[c.name]:.2f}")
    print(f"first_code_us = {max(r.first_code_us for r in (a, b, c)):.4f}")
    print(f"residual_lsb = {sm.worst_abs(r.residual_lsb for r in (a, b, c)):.3f}")
    print(f"power_mw = {a.power_mw:.4f}")
    print(f"resolution_c_per_lsb = {sm.resolution_c_per_lsb([(-20.0, b.code), (30.0, a.code), (85.0, c.code)]):.4f}")
    print(f"abs_error_c = {sm.worst_abs(errors):.3f}")
    if ripple:
        rp.report(clean, restarts)
    if corner in SUPPLY_CORNERS:
        print(f"supply_shift_lsb = {sm.worst_abs(r.codes[1] - r.codes[0] for r in (b, c))}")
        print(f"vreg_settle_mv = {sm.worst_abs(r.vreg_settle_mv for r in (b, c)):.4f}")
    for tag, r in (("trim", a), ("cold", b), ("hot", c)):
        print(f"cpu_min_{tag} = {r.cpu_min:.2f}")
        print(f"wall_min_{tag} = {r.wall_min:.2f}")
        print(f"sim_us_{tag} = {r.sim_us:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sm.MeasureError, RuntimeError) as error:
        print(f"sensor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
