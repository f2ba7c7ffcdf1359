"""Command bench `ripple`: the supply ripple row's worst case on the whole sensor, at one corner.

The baseband's ripple runs free against the conversions, so the row must hold at every alignment of the ripple with
the controller's decisions. Two whole-sensor measure runs at RIPPLE_TEMP with the tap that the core alone predicts
for the trim (benches/sensor.py):
  clean   no ripple, to the first single code;
  ripple  the 40 mV peak-to-peak 12.5 MHz square on the supply from power-up; once the search runs (LOCKED, and
          VREG's hold over), LOAD (the same M_IN) restarts it three times, each conversion timed so that one of its
          decisions of weight 8, 4 and 2 reads the edges launched on a rising ripple edge, the worst cycle.
A decision that reads a cycle whose C - D time has moved by s LSB drops or keeps the wrong bit whenever the sensing
edge lies less than s LSB from that trial, and the later decisions then fill in below it: the code moves by up to
the next whole LSB above s. RIPPLE_TEMP puts the sensing edge at tt just over 2 LSB above the trial of weight 4
(code 294, trial 292), where a move of 2.3 LSB moves the code by 3.

Prints:
  ripple_shift_lsb   the largest |code under ripple - clean code| of the three restarted conversions
  ripple_edge_lsb    the largest |C - D shift| at the three worst-cycle decisions, against the clean run's C - D at
                     the same trial (the clean run's decision of the same weight; where the trials differ, its C - D
                     moved by their difference in LSB)
  ripple_edge_any_lsb, ripple_edge_any_phase_ns
                     the same over all 27 decisions of the restarted conversions, which read cycles launched at each
                     10 ns phase of the ripple, and the launch phase of the largest
  ripple_code_clean, ripple_phase_ns (the worst of the three launch phases, 0 wanted), and each run's CPU minutes,
  wall minutes and simulated length (cpu_min_clean, cpu_min_ripple, ...)
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sertel_meas as sm      # noqa: E402
import sertel_run as sr       # noqa: E402

RIPPLE_MV = 40.0              # the ripple row: 40 mV peak to peak, 12.5 MHz square, at typical
RIPPLE_TEMP = 29.4            # C
RESTARTS = (6, 7, 8)          # the decisions of weight 8, 4 and 2
PHASE_SLACK_NS = 0.005


def runs(m, vdd):
    """The clean run and the run of restarts under the ripple, at tap m."""
    clean = sr.Run(f"clean_m{m}", RIPPLE_TEMP, vdd, trim=False, m_in=m)
    ripple = sr.Run(f"ripple_m{m}", RIPPLE_TEMP, vdd, trim=False, m_in=m, ripple_mv=RIPPLE_MV, restarts=RESTARTS)
    return [clean, ripple]


def edge_shifts_lsb(clean, reads):
    """C - D at each read under the ripple against the clean run's C - D at the same trial, in LSB (positive: the
    sensing edge later, the code higher)."""
    by_decision = {read.decision: read for read in clean.reads}
    shifts = []
    for read in reads:
        if read.decision not in by_decision:
            raise sm.MeasureError(f"the clean run has no read of decision {read.decision}")
        ref = by_decision[read.decision]
        clean_cd = ref.cd_s + (ref.trial - read.trial) * sm.LSB_S
        shifts.append((read.cd_s - clean_cd) / sm.LSB_S)
    return shifts


def figures(clean, ripple):
    """The bench's figures from the finished runs; a read off the ripple's rising edge or a run on another tap
    fails."""
    if ripple.m != clean.m:
        raise sm.MeasureError(f"the runs converted at taps {clean.m} and {ripple.m}")
    if len(ripple.codes) != len(RESTARTS) or len(ripple.phases_ns) != len(RESTARTS):
        raise sm.MeasureError(f"{len(ripple.codes)} restarted codes, {len(RESTARTS)} wanted")
    late = [p for p in ripple.phases_ns if abs(p) > PHASE_SLACK_NS]
    if late:
        raise sm.MeasureError(f"decisions launched {late} ns after a rising ripple edge, 0 wanted")
    if len(ripple.every) != 9 * len(RESTARTS):
        raise sm.MeasureError(f"{len(ripple.every)} decisions read, {9 * len(RESTARTS)} wanted")
    every = edge_shifts_lsb(clean, [read for read, _ in ripple.every])
    worst = max(range(len(every)), key=lambda k: abs(every[k]))
    return {"ripple_shift_lsb": sm.worst_abs(code - clean.code for code in ripple.codes),
            "ripple_edge_lsb": sm.worst_abs(edge_shifts_lsb(clean, ripple.reads)),
            "ripple_edge_any_lsb": sm.worst_abs(every),
            "ripple_edge_any_phase_ns": ripple.every[worst][1],
            "ripple_code_clean": clean.code,
            "ripple_phase_ns": sm.worst_abs(ripple.phases_ns)}


def report(clean, ripple):
    """Figures on stdout, the runs' details on stderr."""
    for read, code, shift in zip(ripple.reads, ripple.codes, edge_shifts_lsb(clean, ripple.reads)):
        print(f"# restart, decision {read.decision} (weight {1 << (9 - read.decision)}) on the rising ripple edge: "
              f"trial {read.trial}, C - D {read.cd_s * 1e12:+.1f} ps ({shift:+.2f} LSB against the clean run), "
              f"code {code} against {clean.code}", file=sys.stderr)
    for r in (clean, ripple):
        print(f"# {r.name}: {r.sim_us:.3f} us simulated in {r.cpu_min:.1f} CPU-min ({r.wall_min:.1f} min of wall "
              f"time, {r.points_per_ns:.0f} points a ns, {r.rejected_pct:.0f}% rejected)", file=sys.stderr)
    for name, value in figures(clean, ripple).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for tag, r in (("clean", clean), ("ripple", ripple)):
        print(f"cpu_min_{tag} = {r.cpu_min:.2f}")
        print(f"wall_min_{tag} = {r.wall_min:.2f}")
        print(f"sim_us_{tag} = {r.sim_us:.4f}")


def main():
    import sensor
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    m = sensor.predicted_taps(folder / "predict", vdd)[0]
    print(f"# the core alone predicts the trim's tap M = {m}", file=sys.stderr)
    started = [(run, sr.simulate(run, folder / run.name)) for run in runs(m, vdd)]
    try:
        clean, ripple = (sr.finish(run, folder / run.name, process) for run, process in started)
    finally:
        for _, process in started:
            if process.poll() is None:
                process.kill()
    report(clean, ripple)


if __name__ == "__main__":
    try:
        main()
    except (sm.MeasureError, RuntimeError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
