"""Command bench `sensor`: the whole SERTEL sensor on transistors, from EN, at one corner.

Three whole-sensor runs at the corner's process and supply (architecture, "Verification map and simulation budget"):
  trim  at 30 C, TRIM = 1: DLL lock from reset, the bounded search of the sensing tap M_C, the first single code N_C;
  cold  at -20 C and hot at 85 C, TRIM = 0, with a tap loaded through M_IN/LOAD before EN, to the first single code.
The measure runs start beside the trim run with the tap that a short run of the core alone predicts (benches/core.py,
the trim rule at 30 C); if the trim then picks another tap, they are run again with the trimmed one, so the bench's
wall time is one run, not two. After its first code:
  at tt the trim run switches a 40 mV peak-to-peak 12.5 MHz square ripple onto the supply and takes two more codes;
  at ss and ff each measure run moves its supply to the other end of 1.14-1.26 V (a 20 ns ramp) and takes two more
  codes: the third, the first converted wholly at the new supply, is the supply row's code.

Prints (figures of rows resolution, first_code, power, function_tt, function, ripple, dc_supply):
  first_code_us         the slowest of the three runs from EN to the first CODE_VALID
  residual_lsb          the largest |sensing edge - reference edge at the found code| at bbpd_m, in LSB
  power_mw              supply power while converting after lock, trim run (30 C)
  resolution_c_per_lsb  the largest temperature step per code between -20/30/85 C
  abs_error_c           the largest |T from T = T_C (N_m/N_C)^(1/alpha) - true T| at -20 and 85 C
  ripple_shift_lsb      (tt) the largest |code under ripple - first code| in the trim run
  supply_shift_lsb      (ss, ff) the largest |code at the other supply end - first code| of the measure runs
alpha is the committed constant of model/alpha.json (its generator is model/fit_alpha.py).
The core is simulated as signoff supplies it: its schematic with estimated wire loads until it is drawn.
"""
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sertel_meas as sm      # noqa: E402
import sertel_run as sr       # noqa: E402

RIPPLE_MV = 40.0              # the ripple row: 40 mV peak to peak, 12.5 MHz square, at typical
SUPPLY_ENDS = (1.14, 1.26)    # the supply row's range
SUPPLY_CORNERS = ("ss", "ff")  # the supply row is held at the slow and fast corners
RIPPLE_CORNERS = ("tt",)       # the ripple row at typical


def other_end(vdd):
    """The end of 1.14-1.26 V farther from the corner's supply."""
    return max(SUPPLY_ENDS, key=lambda v: abs(v - vdd))


def predicted_tap(folder, vdd):
    """The trim's tap as a short run of the core alone at 30 C predicts it (the core bench's trim rule)."""
    import core
    netlist = os.environ["SIGNOFF_NETLIST"]
    muxed = core.mux_taps(Path(netlist).read_text())
    env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist, "dir": str(folder), "vdd": str(vdd),
           "muxed": muxed}
    folder.mkdir(parents=True, exist_ok=True)
    delays, _ = core.simulate(env, muxed, 30.0, "predict")
    return core.choose_tap(delays, last=muxed[-1])


def measure_runs(m, vdd, corner):
    move = other_end(vdd) if corner in SUPPLY_CORNERS else 0.0
    return [sr.Run(name, temp, vdd, trim=False, m_in=m, vdd_after=move, codes=3 if move else 1)
            for name, temp in (("cold", -20.0), ("hot", 85.0))]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    guess = predicted_tap(folder / "predict", vdd)
    print(f"# the core alone predicts the trim's tap M = {guess}", file=sys.stderr)
    ripple = corner in RIPPLE_CORNERS
    trim = sr.Run("trim30", 30.0, vdd, trim=True, ripple_mv=RIPPLE_MV if ripple else 0.0, codes=3 if ripple else 1)
    runs = [trim] + measure_runs(guess, vdd, corner)
    started = {run.name: (run, sr.simulate(run, folder / run.name)) for run in runs}
    try:
        a = sr.finish(trim, folder / trim.name, started["trim30"][1])
        if a.m != guess:
            print(f"# the trim chose M = {a.m}: the measure runs start again with it", file=sys.stderr)
            for name in ("cold", "hot"):
                started[name][1].kill()
                started[name][1].wait()
            for run in measure_runs(a.m, vdd, corner):
                started[run.name] = (run, sr.simulate(run, folder / (run.name + "_m")))
        b, c = (sr.finish(started[n][0], run_folder(folder, started[n][0], a.m != guess), started[n][1])
                for n in ("cold", "hot"))
    finally:
        for run, process in started.values():
            if process.poll() is None:
                process.kill()
    for r, temp in ((a, 30), (b, -20), (c, 85)):
        print(f"# {r.name}: {temp} C, M = {r.m}, codes = {r.codes}, first code at {r.first_code_us:.3f} us, "
              f"residual {r.residual_lsb:+.2f} LSB", file=sys.stderr)
    for r in (b, c):
        if r.m != a.m:
            raise sm.MeasureError(f"{r.name} measured with M = {r.m}, the trim chose {a.m}")
    alpha = json.loads((sr.ROOT / "model/alpha.json").read_text())["alpha"]
    temps = {r.name: sm.temperature_c(r.code, a.code, alpha) for r in (b, c)}
    errors = [temps["cold"] + 20.0, temps["hot"] - 85.0]
    print(f"m_trim = {a.m}")
    print(f"code_30c = {a.code}")
    print(f"code_m20c = {b.code}")
    print(f"code_85c = {c.code}")
    print(f"temp_m20c = {temps['cold']:.2f}")
    print(f"temp_85c = {temps['hot']:.2f}")
    print(f"first_code_us = {max(r.first_code_us for r in (a, b, c)):.4f}")
    print(f"residual_lsb = {sm.worst_abs(r.residual_lsb for r in (a, b, c)):.3f}")
    print(f"power_mw = {a.power_mw:.4f}")
    print(f"resolution_c_per_lsb = {sm.resolution_c_per_lsb([(-20.0, b.code), (30.0, a.code), (85.0, c.code)]):.4f}")
    print(f"abs_error_c = {sm.worst_abs(errors):.3f}")
    if ripple:
        print(f"ripple_shift_lsb = {sm.worst_abs(k - a.codes[0] for k in a.codes[1:])}")
    if corner in SUPPLY_CORNERS:
        print(f"supply_shift_lsb = {sm.worst_abs(r.codes[2] - r.codes[0] for r in (b, c))}")


def run_folder(folder, run, again):
    return folder / (run.name + "_m") if again else folder / run.name


if __name__ == "__main__":
    try:
        main()
    except (sm.MeasureError, RuntimeError) as error:
        print(f"sensor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
