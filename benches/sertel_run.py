"""One whole-sensor transient of SERTEL: deck, ngspice run and the figures of its first single code.

Used by the command benches sensor (and `make sensor`) and costmap. The deck includes signoff's header
($SIGNOFF_HEADER: models, corner, vdd) and cells ($SIGNOFF_NETLIST: the analog blocks as signed off), then the
co-simulated controller (spice/ctrl.spice) and the top (spice/sertel.spice). Every input reaches the sensor through a
real source impedance with a real edge. The run stops once the first CODE_VALID has risen (or LOCK_FAIL has), so a
run costs only the time to its first code.
"""
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import sertel_meas as sm

ROOT = Path(__file__).resolve().parent.parent
T_RAMP = 2e-9         # the supply ramps from 0 V to vdd in this time
T_RST = 5e-9          # RST_N rises here; the controller's two-flop release lets it act from the edge at 20 ns (R15)
T_LOAD = (38e-9, 52e-9)  # LOAD high over the edges at 40 and 50 ns, after the release: taken at 40 ns (R15)
T_EN = 60e-9          # EN rises here, after the LOAD pulse
T_STOP = 3.2e-6       # the first_code row is 3 us from EN; a run that has no code by then has failed
DECISION_CYCLES = 3   # clock cycles a decision (rtl/README.md)
CONVERSION_S = 9 * DECISION_CYCLES * 10e-9  # back-to-back conversions: 9 decisions
RIPPLE_PERIOD = 80e-9  # the ripple row's 12.5 MHz square
RIPPLE_EDGE = 1e-9     # its rise and fall times
RIPPLE_START = 30e-9   # its first rising edge starts here, on a clock edge; it is low from power-up until then
LOAD_LEAD = 5e-9       # a restart's LOAD pulse rises this long before its clock edge and falls as long after it
T_MOVE = 20e-9        # the supply's move to the other end of its range, a ramp
T_SUPPLY_SETTLE = 150e-9  # after the move, before LOAD restarts the conversion (VREG's settling, checked in measure)
T_LOAD_AGAIN = 15e-9  # the restart's LOAD pulse: high over one clock edge
VREG_SETTLED_V = 0.1e-3  # VREG over the clock period before the restart against the period before the supply code


@dataclasses.dataclass
class Run:
    name: str
    temp: float                 # C
    vdd: float                  # V at the supply source
    trim: bool                  # TRIM input: 1 = production trim, 0 = measure
    m_in: int = 0               # M_IN loaded with LOAD before EN (measure runs)
    ripple_mv: float = 0.0      # peak-to-peak square ripple (12.5 MHz) on the supply from power-up
    restarts: tuple = ()        # decisions (1-9) that restarts by LOAD put on a rising ripple edge, one a conversion
    vdd_after: float = 0.0      # volts: the supply ramps here from the first CODE_VALID on; once VREG has settled,
                                # a LOAD pulse restarts the conversion, whose code is the supply row's (R24)
    codes: int = 1              # back-to-back single codes to wait for (with vdd_after: 2, the first and the restarted)


@dataclasses.dataclass
class Result:
    name: str
    code: int
    m: int
    codes: list
    first_code_us: float
    residual_lsb: float
    power_mw: float
    t_valid: float
    log: str
    cpu_min: float = 0.0        # CPU minutes of the ngspice process (user and system), from the kernel
    wall_min: float = 0.0       # ngspice's transient analysis time (rusage), wall-clock minutes
    sim_us: float = 0.0         # simulated length of the run
    points_per_ns: float = 0.0  # accepted time points a simulated ns
    rejected_pct: float = 0.0   # rejected time points, % of all
    vreg_settle_mv: float = 0.0  # supply runs: VREG before the restart against before the supply code
    reads: list = dataclasses.field(default_factory=list)  # the first code's decisions: Read, decision 1 to 9


def search_earliest(rtl=ROOT / "rtl/sertel_ctrl.sv"):
    """The deck's earliest search: EN rises just after the clock edge at T_EN, so the next edge is the first with
    EN high (VREG_EN rises there), and the controller searches from VREG_HOLD cycles later (rtl/README.md)."""
    first = (math.floor(T_EN / CLOCK_PERIOD + 1e-6) + 1) * CLOCK_PERIOD
    return first + sm.vreg_hold_cycles(Path(rtl).read_text()) * CLOCK_PERIOD


def mux_taps(path=ROOT / "spice/core.spice"):
    """The sensing taps that the core's mux has (its MSk ports), in order; the controller's trim bracket is the same."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+core\s+(.*)$", text, re.M | re.I)
    if not found:
        raise sm.MeasureError(f"{path}: no .subckt core")
    taps = [int(word[2:]) for word in found[1].split() if re.fullmatch(r"MS\d+", word, re.I)]
    if not taps or taps != list(range(taps[0], taps[-1] + 1)):
        raise sm.MeasureError(f"{path}: the core's mux taps {taps} are not one run of taps")
    return taps


def bits(prefix, count):
    return [f"{prefix}{k}" for k in range(count)]


def rel(path, folder):
    """A short relative path from the run folder (R20: ngspice 45 crashed at start on absolute paths in one folder)."""
    return os.path.relpath(Path(path).resolve(), folder.resolve())


def deck(run, header, netlist, folder):
    """The ngspice deck of one run, written in folder; every file is named by a relative path from the folder."""
    ctrl = (ROOT / "spice/ctrl.spice").read_text().replace("$ROOT", rel(ROOT, folder))
    (folder / "ctrl.spice").write_text(ctrl)
    vdd = run.vdd
    ports = (["VDD", "0", "CLK", "VREF", "RST_N", "EN", "TRIM"] + bits("M_IN", 5) + bits("NC_IN", 13) + ["LOAD"]
             + bits("CODE", 9) + ["CODE_VALID"] + bits("AVG", 13) + ["AVG_VALID"] + bits("M", 5) + bits("NC", 13)
             + ["LOCKED", "LOCK_FAIL"])
    # Power-up: the supply ramps from 0 V in 2 ns, so the run starts from the all-zero state, which always solves
    # (an operating point with every latch and the regulator biased failed to converge at -20 C: docs/failures.md).
    # The ripple runs from power-up, low until its first rising edge. The supply's move source sits at zero until
    # the first CODE_VALID, when the control script sets its ramp.
    supply = f"pwl(0 0 {T_RAMP} {vdd})"
    half = run.ripple_mv / 2000
    ripple = (f"pulse({-half} {half} {RIPPLE_START} {RIPPLE_EDGE} {RIPPLE_EDGE} {RIPPLE_PERIOD / 2 - RIPPLE_EDGE} "
              f"{RIPPLE_PERIOD})" if run.ripple_mv else "dc 0")
    lines = [
        f"* SERTEL whole-sensor run {run.name}: {'trim' if run.trim else 'measure'} at {run.temp} C, {vdd} V",
        f".include {rel(header, folder)}",
        f".include {rel(netlist, folder)}",
        ".include ctrl.spice",
        f".include {rel(ROOT / 'spice/sertel.spice', folder)}",
        "* KLU: 8% faster on the whole sensor, edges within 0.7 ps (transient only; no .noise in this deck)",
        ".options klu",
        f".temp {run.temp}",
        f".param vdd={vdd}",
        "* supply: the shared 1.2 V rail behind 0.5 Ohm of source resistance (its ripple, if any, is at the source)",
        f"VSUP vsup0 0 {supply}",
        "* the square ripple (12.5 MHz, 1 ns edges) in series with the source",
        f"VRIP vsup1 vsup0 {ripple}",
        "* the supply's move to the other end of its range: 0 V until the control script sets its ramp",
        "VMOVE vsup vsup1 pwl(0 0 1 0)",
        "RSUP vsup VDD 0.5",
        "* bench clock: 100 MHz, 60 ps edges, 50 Ohm source",
        f"VCLK clks 0 pulse(0 {vdd} 0 60p 60p 4.94n 10n)",
        "RCLK clks CLK 50",
        "* regulator reference: a reference's output, 1.00 V behind 10 kOhm, no load current",
        "VREFS vrefs 0 1.0",
        "RREF vrefs VREF 10k",
        "* logic inputs from the radio: 100 ps edges through 100 Ohm",
    ]
    l0, l1 = T_LOAD
    logic = {"RST_N": f"pwl(0 0 {T_RST} 0 {T_RST + 1e-10} {vdd})", "EN": f"pwl(0 0 {T_EN} 0 {T_EN + 1e-10} {vdd})",
             "TRIM": f"dc {vdd if run.trim else 0}",
             "LOAD": "dc 0" if run.trim else f"pwl(0 0 {l0} 0 {l0 + 1e-10} {vdd} {l1} {vdd} {l1 + 1e-10} 0)"}
    for k in range(5):
        logic[f"M_IN{k}"] = f"dc {vdd if (run.m_in >> k) & 1 else 0}"
    for k in range(13):
        logic[f"NC_IN{k}"] = "dc 0"
    for node, wave in logic.items():
        lines += [f"V{node} s_{node} 0 {wave}", f"R{node} s_{node} {node} 100"]
    lines += ["XS " + " ".join(ports) + " sertel"]
    saved = ["v(xs.d)", "v(xs.xcp.c)", "v(code_valid)", "v(locked)", "v(lock_fail)", "v(en)", "v(load)", "i(vsup)"]
    saved += [f"v({b})" for b in bits("code", 9)] + [f"v(xs.ms{k})" for k in mux_taps()]
    saved += [f"v({b})" for b in bits("m", 5)]
    # where a run stands when no code comes: the DLL's reset, flags and control voltage, the regulator, EARLY
    saved += ["v(xs.dll_rst)", "v(xs.bbpd)", "v(xs.win)", "v(xs.fine)", "v(xs.vctrl)", "v(xs.vreg)", "v(xs.early)"]
    if run.ripple_mv:
        saved += ["v(vsup1)", "v(vsup0)"]
    high = 0.92 * vdd
    t_stop = T_STOP + after_trigger(run)
    trigger = "v(locked)" if run.restarts else "v(code_valid)"
    lines += [".save " + " ".join(saved),
              f".tran 100p {t_stop}",
              ".control",
              "* Run in chunks of 250 ns, echoing the time reached (progress in run.log), until the first CODE_VALID",
              "* (LOCKED for a run of restarts), then on to the last code wanted and 1 ns past it so that every bus has",
              "* settled; LOCK_FAIL ends it.",
              f"stop when {trigger} > {high}",
              f"stop when v(lock_fail) > {high}",
              "stop when time > 250n",
              "run",
              f"let t_end = {t_stop * 0.9999}",
              "let busy = 1",
              "let seen = 0",
              "while busy > 0",
              "  let n = length(time) - 1",
              "  let t_now = time[n]",
              "  echo progress $&t_now",
              "  write run.raw " + " ".join(saved),
              "  if seen = 0",
              f"    if {trigger}[n] > {high}",
              "      let seen = 1",
              f"      let t_end = t_now + {after_trigger(run) + 1e-9}",
              *event_lines(run),
              "    end",
              "  end",
              f"  if v(lock_fail)[n] > {high}",
              "    let busy = 0",
              "  end",
              "  if t_now >= t_end",
              "    let busy = 0",
              "  end",
              "  if busy > 0",
              "    delete all",
              "    if seen = 0",
              f"      stop when {trigger} > {high}",
              "    end",
              f"    stop when v(lock_fail) > {high}",
              "    let t_next = t_now + 250n",
              "    if t_next > t_end",
              "      let t_next = t_end",
              "    end",
              "    stop when time > $&t_next",
              "    resume",
              "  end",
              "end",
              "rusage all",
              "write run.raw " + " ".join(saved),
              "quit",
              ".endc",
              ".end"]
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def after_trigger(run):
    """Simulated time that a run needs after its first CODE_VALID (after LOCKED for a run of restarts: an upper
    bound, since the control script sets the end from the restarts' edges)."""
    if run.vdd_after:
        return 1e-9 + T_MOVE + T_SUPPLY_SETTLE + T_LOAD_AGAIN + CONVERSION_S + 2 * DECISION_CYCLES * 10e-9
    if run.restarts:
        return len(run.restarts) * (CONVERSION_S + RIPPLE_PERIOD) + 2 * CLOCK_PERIOD
    return (run.codes - 1) * CONVERSION_S


def restart_residues(run):
    """For each restart, the LOAD edge's phase (ns, 0-79) against the ripple's rising edges at RIPPLE_START +
    k x 80 ns, for which that conversion's decision d reads the edges launched on a rising ripple edge: a search
    restarted at edge E launches decision d's edges at E + 10 ns + 30 ns (d - 1) (rtl/README.md)."""
    period, step = round(RIPPLE_PERIOD * 1e9), round(CLOCK_PERIOD * 1e9)
    start = round(RIPPLE_START * 1e9)
    for d in run.restarts:
        if not 1 <= d <= 9:
            raise sm.MeasureError(f"{run.name}: decision {d} is not one of a conversion's 9")
    return [(start - step - DECISION_CYCLES * step * (d - 1)) % period for d in run.restarts]


def event_lines(run):
    """Control lines run once, at the trigger: the supply's move started and, once VREG has settled, a LOAD pulse
    (the same M_IN) that restarts the conversion at the new supply (R24); or, for a run of restarts, one LOAD pulse
    a restart, each on the first clock edge of its phase (restart_residues) at least one conversion and one clock
    period after the last, so that each restarted conversion runs whole."""
    if run.ripple_mv and run.vdd_after:
        raise sm.MeasureError(f"{run.name}: a run takes the ripple or the supply move, not both")
    if run.restarts and (run.trim or not run.ripple_mv):
        raise sm.MeasureError(f"{run.name}: restarts are a measure run's under the ripple")
    l0, l1 = T_LOAD
    first = f"0 0 {l0} 0 {l0 + 1e-10} {run.vdd} {l1} {run.vdd} {l1 + 1e-10} 0"
    if run.restarts:
        # clock edges in whole ns, so that the phase test is exact
        # the first restart two edges after LOCKED, and not before the search runs (VREG's hold)
        go_ns = round(search_earliest() * 1e9) + 2 * round(CLOCK_PERIOD * 1e9)
        lines = [f"      let e_ns = floor(t_now * 1e9 / {round(CLOCK_PERIOD * 1e9)}) * {round(CLOCK_PERIOD * 1e9)}"
                 f" + {2 * round(CLOCK_PERIOD * 1e9)}",
                 f"      if e_ns < {go_ns}", f"        let e_ns = {go_ns}", "      end"]
        pulses = []
        for k, residue in enumerate(restart_residues(run)):
            period = round(RIPPLE_PERIOD * 1e9)
            lines += [f"      while (e_ns - {residue}) - {period} * floor((e_ns - {residue}) / {period}) > 0.5",
                      f"        let e_ns = e_ns + {round(CLOCK_PERIOD * 1e9)}",
                      "      end",
                      f"      let l{k}a = e_ns * 1e-9 - {LOAD_LEAD}",
                      f"      let l{k}b = l{k}a + 0.1n",
                      f"      let l{k}c = e_ns * 1e-9 + {LOAD_LEAD}",
                      f"      let l{k}d = l{k}c + 0.1n",
                      f"      let t_end = e_ns * 1e-9 + {CONVERSION_S + 1e-9}",
                      f"      let e_ns = e_ns + {round((CONVERSION_S + CLOCK_PERIOD) * 1e9)}"]
            pulses.append(f"$&l{k}a 0 $&l{k}b {run.vdd} $&l{k}c {run.vdd} $&l{k}d 0")
        return lines + [f"      alter @vload[pwl] = [ {first} {' '.join(pulses)} ]"]
    if run.vdd_after:
        if run.trim:
            raise sm.MeasureError(f"{run.name}: LOAD restarts a trim from its search; the supply move is a measure run's")
        return ["      let t_a = t_now + 1n", f"      let t_b = t_a + {T_MOVE}",
                f"      alter @vmove[pwl] = [ 0 0 $&t_a 0 $&t_b {run.vdd_after - run.vdd} ]",
                f"      let t_c = t_b + {T_SUPPLY_SETTLE}", "      let t_d = t_c + 0.1n",
                f"      let t_e = t_c + {T_LOAD_AGAIN}", "      let t_f = t_e + 0.1n",
                f"      alter @vload[pwl] = [ {first} $&t_c 0 $&t_d {run.vdd} $&t_e {run.vdd} $&t_f 0 ]"]
    return []


def simulate(run, folder):
    """Start ngspice on the run's deck; returns the process."""
    folder.mkdir(parents=True, exist_ok=True)
    deck(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(run, folder, process):
    """Wait for the run and measure its first single code. A run that ends on a signal is a crash of the
    simulator, reported with its signal and deck (R20), never measured and never retried."""
    code, cpu_s = wait_cpu(process)
    check_exit(run.name, folder, code)
    result = measure_restarts(run, folder) if run.restarts else measure(run, folder)
    return dataclasses.replace(result, cpu_min=cpu_s / 60)


def wait_cpu(process):
    """Wait for a child process; its exit code (negative: the signal that ended it) and the CPU seconds it used,
    user and system, as the kernel counts them. ngspice's own analysis time is wall-clock time."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def check_exit(name, folder, code):
    """Raise on a failed ngspice: a negative exit is the signal that ended it (subprocess's convention)."""
    if code < 0:
        raise sm.MeasureError(f"{name}: ngspice crashed on signal {-code} (deck {folder / 'run.sp'}); "
                              "a crash of the simulator, not a measurement")
    if code != 0:
        raise sm.MeasureError(f"ngspice failed on {name} (exit {code}); see {folder / 'run.log'}")


def measure(run, folder):
    """The figures of a finished run, from its log and raw file."""
    text = (folder / "run.log").read_text(errors="replace")
    sm.check_log(run.name, text, folder / "run.log")
    raw = sm.read_raw(folder / "run.raw")
    t, vdd = raw["time"], run.vdd
    if raw["v(lock_fail)"].max() > vdd / 2:
        raise sm.MeasureError(f"{run.name}: LOCK_FAIL rose at {sm.first_rise(t, raw['v(lock_fail)'], vdd) * 1e6:.3f} us")
    t_en = sm.first_rise(t, raw["v(en)"], vdd)
    if not run.trim:
        loaded = sm.bus_at(t, [raw[f"v(m{k})"] for k in range(5)], t_en, vdd)
        if loaded != run.m_in:
            raise sm.MeasureError(f"{run.name}: M reads {loaded} at EN, not the M_IN = {run.m_in} loaded (R15)")
    if not sm.crossings(t, raw["v(code_valid)"], vdd / 2, "rise").size:
        raise sm.MeasureError(f"{run.name}: no code by {t[-1] * 1e6:.3f} us; " + where_it_stood(t, raw, vdd))
    t_valid = sm.first_rise(t, raw["v(code_valid)"], vdd)
    rises = sm.crossings(t, raw["v(code_valid)"], vdd / 2, "rise")
    settle = 0.0
    if run.vdd_after:
        rises, settle = restarted_code(run, t, raw, rises)
    if len(rises) < run.codes:
        raise sm.MeasureError(f"{run.name}: {len(rises)} codes, {run.codes} wanted")
    codes = [sm.bus_at(t, [raw[f"v(code{k})"] for k in range(9)], when + 0.5e-9, vdd) for when in rises[:run.codes]]
    code = codes[0]
    taps = mux_taps()
    m = taps[sm.one_hot_at(t, [raw[f"v(xs.ms{k})"] for k in taps], t_valid + 0.5e-9, vdd)]
    # The last decision's edges: the reference and sensing edges at the phase detector one to two clock periods
    # before CODE_VALID, while the trial code N | 1 was set (rtl/README.md gives the decision's timing).
    # The trimmed tap M is read from the one-hot MS lines (the M port holds it only after the trim's 16 codes).
    d_edges = sm.crossings(t, raw["v(xs.d)"], vdd / 2, "rise")
    c_edges = sm.crossings(t, raw["v(xs.xcp.c)"], vdd / 2, "rise")
    t_d = sm.edge_before(d_edges, t_valid - DECISION_LAG)
    t_c = c_edges[abs(c_edges - t_d).argmin()]
    residual = sm.residual_lsb(t_c, t_d, code, code | 1)
    t_search = max(sm.first_rise(t, raw["v(locked)"], vdd), search_earliest())
    periods = int((t_valid - t_search) / 10e-9)
    if periods < 10:
        raise sm.MeasureError(f"{run.name}: only {periods} clock periods from the search's start to the first code")
    power = sm.average_power_w(t, raw["i(vsup)"], vdd, t_valid - periods * 10e-9, t_valid)
    start = clock_edge(t_valid) - CONVERSION_S
    reads = [decision_read(start, d, code, d_edges, c_edges) for d in range(1, 10)]
    return Result(run.name, code, m, codes, (t_valid - t_en) * 1e6, residual, power * 1e3, t_valid,
                  str(folder / "run.log"), vreg_settle_mv=settle * 1e3, reads=reads, **cost_figures(run, folder, t, text))


def cost_figures(run, folder, t, text):
    """ngspice's own count of a run: wall minutes, simulated length, accepted points a ns, rejected share."""
    cost = sm.parse_rusage(text)
    if not cost:
        raise sm.MeasureError(f"{run.name}: no rusage figures in {folder / 'run.log'}")
    last = cost[-1]
    points = last["accepted"] + last["rejected"]
    return {"wall_min": last["wall_s"] / 60, "sim_us": t[-1] * 1e6,
            "points_per_ns": last["accepted"] / (t[-1] * 1e9), "rejected_pct": 100 * last["rejected"] / points}


@dataclasses.dataclass
class Read:
    decision: int               # 1 to 9, most significant first
    trial: int                  # the code tried
    cd_s: float                 # sensing edge less reference edge at bbpd_m, as that decision read them
    launch: float               # the clock edge that launched those edges


@dataclasses.dataclass
class Restarts:
    name: str
    m: int
    codes: list                 # the restarted conversions' codes, in the order of Run.restarts
    reads: list                 # Read of the decision that each restart put on a rising ripple edge
    phases_ns: list             # those edges' launch after the start of the ripple's rising edge (0 wanted)
    every: list                 # (Read, phase in ns) of every decision of the restarted conversions
    cpu_min: float = 0.0
    wall_min: float = 0.0
    sim_us: float = 0.0
    points_per_ns: float = 0.0
    rejected_pct: float = 0.0


def clock_edge(when):
    """The clock edge (on the 10 ns grid of CLK's source) at or just before a time: the controller's outputs
    cross a few hundred ps after their edge."""
    return math.floor(when / CLOCK_PERIOD + 1e-6) * CLOCK_PERIOD


def decision_read(start, decision, code, d_edges, c_edges):
    """What decision d (1 to 9) of a conversion whose search began at clock edge `start` read: its trial (the code's
    bits above the decision's weight, and that weight) and C - D at bbpd_m. The decision is taken 3 d cycles after
    the start on EARLY as it stood one period earlier, so its reference edge is the last D edge before then
    (rtl/README.md, "One decision")."""
    if not 1 <= decision <= 9:
        raise sm.MeasureError(f"decision {decision} is not one of a conversion's 9")
    if not 0 <= code <= 511:
        raise sm.MeasureError(f"code {code} lies outside 0-511")
    shift = 10 - decision
    trial = (code >> shift << shift) | (1 << (9 - decision))
    taken = start + DECISION_CYCLES * CLOCK_PERIOD * decision
    launch = taken - LAUNCH_LAG
    t_d = sm.edge_before(d_edges, taken - DECISION_LAG)
    if t_d < launch - CLOCK_PERIOD:
        raise sm.MeasureError(f"no reference edge for the decision taken at {taken * 1e9:.1f} ns")
    c_edges = np.asarray(c_edges, float)
    if not c_edges.size:
        raise sm.MeasureError("no sensing edge")
    t_c = c_edges[abs(c_edges - t_d).argmin()]
    if abs(t_c - t_d) > CLOCK_PERIOD / 2:
        raise sm.MeasureError(f"no sensing edge within half a period of the reference edge at {t_d * 1e9:.3f} ns")
    return Read(decision, trial, float(t_c - t_d), launch)


def measure_restarts(run, folder):
    """The codes of a run of restarts (Run.restarts) and, for each, the decision that its LOAD put on a rising
    ripple edge. LOCKED must rise before the first restart and stay up to the end."""
    text = (folder / "run.log").read_text(errors="replace")
    sm.check_log(run.name, text, folder / "run.log")
    raw = sm.read_raw(folder / "run.raw")
    t, vdd = raw["time"], run.vdd
    if raw["v(lock_fail)"].max() > vdd / 2:
        raise sm.MeasureError(f"{run.name}: LOCK_FAIL rose at {sm.first_rise(t, raw['v(lock_fail)'], vdd) * 1e6:.3f} us")
    t_en = sm.first_rise(t, raw["v(en)"], vdd)
    loaded = sm.bus_at(t, [raw[f"v(m{k})"] for k in range(5)], t_en, vdd)
    if loaded != run.m_in:
        raise sm.MeasureError(f"{run.name}: M reads {loaded} at EN, not the M_IN = {run.m_in} loaded (R15)")
    if not sm.crossings(t, raw["v(locked)"], vdd / 2, "rise").size:
        raise sm.MeasureError(f"{run.name}: no lock by {t[-1] * 1e6:.3f} us; " + where_it_stood(t, raw, vdd))
    codes, reads, phases, every = restart_reads(run, t, raw)
    taps = mux_taps()
    m = taps[sm.one_hot_at(t, [raw[f"v(xs.ms{k})"] for k in taps], reads[-1].launch, vdd)]
    return Restarts(run.name, m, codes, reads, phases, every, **cost_figures(run, folder, t, text))


def restart_reads(run, t, raw):
    """Codes, worst-cycle reads and their ripple phases (ns) of a run of restarts, from its waves; and every decision
    of the restarted conversions as (Read, phase), which covers each phase of the ripple."""
    vdd = run.vdd
    t_locked = sm.first_rise(t, raw["v(locked)"], vdd)
    if sm.crossings(t, raw["v(locked)"], vdd / 2, "fall").size:
        raise sm.MeasureError(f"{run.name}: LOCKED fell after it rose: the DLL restarted")
    loads = sm.crossings(t, raw["v(load)"], vdd / 2, "rise")
    again = [round((x + LOAD_LEAD) / CLOCK_PERIOD) * CLOCK_PERIOD for x in loads[loads > t_locked]]
    if len(again) != len(run.restarts) or len(loads) != len(again) + 1:
        raise sm.MeasureError(f"{run.name}: {len(loads)} LOAD pulses, {len(again)} after LOCKED; "
                              f"one before EN and {len(run.restarts)} restarts wanted")
    valid = sm.crossings(t, raw["v(code_valid)"], vdd / 2, "rise")
    ripple = raw["v(vsup1)"] - raw["v(vsup0)"]
    ups = sm.crossings(t, ripple, 0.0, "rise") - RIPPLE_EDGE / 2
    d_edges = sm.crossings(t, raw["v(xs.d)"], vdd / 2, "rise")
    c_edges = sm.crossings(t, raw["v(xs.xcp.c)"], vdd / 2, "rise")

    def phase_ns(read):
        earlier = ups[ups <= read.launch + PHASE_SLACK]
        if not earlier.size:
            raise sm.MeasureError(f"{run.name}: no rising ripple edge before the edge launched at "
                                  f"{read.launch * 1e9:.0f} ns")
        return max(read.launch - earlier[-1], 0.0) * 1e9

    codes, reads, phases, every = [], [], [], []
    for start, decision in zip(again, run.restarts):
        end = start + CONVERSION_S
        inside = valid[(valid > start + CLOCK_PERIOD / 2) & (valid < end + CLOCK_PERIOD / 2)]
        if inside.size != 1 or round(clock_edge(inside[0]) / CLOCK_PERIOD) != round(end / CLOCK_PERIOD):
            raise sm.MeasureError(f"{run.name}: the search restarted at {start * 1e9:.0f} ns gave CODE_VALID at "
                                  f"{[round(x * 1e9, 1) for x in inside]} ns, one at {end * 1e9:.0f} ns wanted")
        code = sm.bus_at(t, [raw[f"v(code{k})"] for k in range(9)], inside[0] + 0.5e-9, vdd)
        all_nine = [decision_read(start, d, code, d_edges, c_edges) for d in range(1, 10)]
        every += [(read, phase_ns(read)) for read in all_nine]
        codes.append(code)
        reads.append(all_nine[decision - 1])
        phases.append(phase_ns(all_nine[decision - 1]))
    return codes, reads, phases, every


def restarted_code(run, t, raw, rises):
    """The first code, and the code of the conversion that the second LOAD pulse restarted at the other supply end;
    VREG must have settled by the restart: its mean over the clock period before the restart against the period
    before that code, within VREG_SETTLED_V."""
    vdd = run.vdd
    loads = sm.crossings(t, raw["v(load)"], vdd / 2, "rise")
    if len(loads) < 2:
        raise sm.MeasureError(f"{run.name}: the restart's LOAD pulse never came")
    again = loads[1]
    later = rises[rises > again + CONVERSION_S - DECISION_CYCLES * 10e-9]
    if not later.size:
        raise sm.MeasureError(f"{run.name}: no code from the conversion restarted at {again * 1e6:.3f} us")
    before = sm.average(t, raw["v(xs.vreg)"], again - 10e-9, again)
    after = sm.average(t, raw["v(xs.vreg)"], later[0] - 10e-9, later[0])
    if abs(after - before) > VREG_SETTLED_V:
        raise sm.MeasureError(f"{run.name}: VREG moved {(after - before) * 1e3:+.3f} mV during the restarted "
                              f"conversion: it had not settled {T_SUPPLY_SETTLE * 1e9:.0f} ns after the supply's move")
    return [rises[0], later[0]], after - before


# The controller decides at a CLK edge E on EARLY as its one synchroniser flop sampled it an edge earlier, and
# CODE_VALID rises at E. The reference edge that set EARLY for the last decision is therefore the last one before
# E - 1 period (rtl/README.md).
DECISION_LAG = 10e-9
CLOCK_PERIOD = 10e-9
LAUNCH_LAG = 2 * CLOCK_PERIOD  # the last decision's edges leave two clock edges before CODE_VALID's (rtl/README.md)
PHASE_SLACK = 5e-12          # time-step grain of the ripple's measured edge


def where_it_stood(t, raw, vdd):
    """Words on a run that gave no code: how often the DLL was reset, whether FINE and LOCKED rose, the last
    levels of the flags and of VCTRL and VREG."""
    resets = sm.crossings(t, raw["v(xs.dll_rst)"], vdd / 2, "rise").size
    fine = sm.crossings(t, raw["v(xs.fine)"], vdd / 2, "rise")
    locked = sm.crossings(t, raw["v(locked)"], vdd / 2, "rise")
    last = {name: float(raw[f"v(xs.{name})"][-1]) for name in ("bbpd", "win", "fine", "vctrl", "vreg")}
    return (f"{resets} DLL resets, FINE rose {fine.size} times"
            + (f" (first at {fine[0] * 1e6:.3f} us)" if fine.size else "")
            + f", LOCKED rose {locked.size} times" + (f" (first at {locked[0] * 1e6:.3f} us)" if locked.size else "")
            + "; at the end " + ", ".join(f"{k} {v:.3f} V" for k, v in last.items()))
