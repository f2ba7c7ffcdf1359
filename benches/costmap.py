"""Command bench `costmap`: what a whole-sensor transient costs, block by block, at one corner.

The tt trim run's deck (benches/sertel_run.py) is run in copies of the top with blocks removed: the DLL alone with
its controller (clkin, rdll, ctrl), then with tapmux, then with pi, then the whole sensor. Each copy runs to the
window's start, prints ngspice's `rusage all`, runs on to the window's end and prints it again; the window lies
after DLL_RST, where the DLL runs. A node that a removed block drove and a kept block reads (EARLY into the
controller) is held low through 10 kOhm.

Prints, for each copy NAME (dll, dll_mux, dll_mux_pi, whole) over the window:
  NAME_points_per_ns     accepted time points a simulated ns
  NAME_rejected_pct      rejected time points, % of all
  NAME_wall_s_per_ns     ngspice's transient analysis time (wall-clock seconds) a simulated ns: CPU time only while
                         the machine has fewer jobs than cores
  NAME_load_pct          share of that time in device evaluation (matrix load)
  NAME_cpu_s             CPU seconds of the whole copy (0 to the window's end), from the kernel
  NAME_mos               MOSFET instances that the simulator evaluates (benches/devices.py)
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices                # noqa: E402
import sertel_meas as sm      # noqa: E402
import sertel_run as sr       # noqa: E402

WINDOW = (120e-9, 220e-9)     # after DLL_RST (EN at 60 ns, DLL_RST from the next edges for 4 cycles)
BLOCKS = ("tapmux", "pi", "rcell", "core", "cpath")
COPIES = {"dll": (), "dll_mux": ("tapmux",), "dll_mux_pi": ("tapmux", "pi"), "whole": BLOCKS}
def window_cost(first, second, seconds):
    """Figures of the window between two rusage blocks of one run (cumulative counters)."""
    if seconds <= 0:
        raise sm.MeasureError("the window must have a positive length")
    diff = {key: second[key] - first[key] for key in sm.RUSAGE}
    if any(value < 0 for value in diff.values()):
        raise sm.MeasureError(f"rusage counters went back between the two blocks: {diff}")
    points = diff["accepted"] + diff["rejected"]
    if points <= 0 or diff["wall_s"] <= 0:
        raise sm.MeasureError("no time points or no CPU time in the window")
    ns = seconds * 1e9
    return {"points_per_ns": diff["accepted"] / ns, "rejected_pct": 100 * diff["rejected"] / points,
            "wall_s_per_ns": diff["wall_s"] / ns, "load_pct": 100 * diff["load_s"] / diff["wall_s"]}


def top_copy(kept):
    """spice/sertel.spice with the blocks not in kept removed, and EARLY held low if cpath is removed."""
    instance = {"tapmux": "XMUX", "pi": "XPI", "rcell": "XRC", "core": "XCORE", "cpath": "XCP"}
    drop = {instance[b] for b in BLOCKS if b not in kept}
    lines = []
    for line in (sr.ROOT / "spice/sertel.spice").read_text().splitlines():
        if line.split()[:1] and line.split()[0] in drop:
            continue
        if line.startswith(".ends") and "XCP" in drop:
            lines.append("REARLY EARLY VSS 10k")
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(folder, top):
    """The tt trim run's deck with the copy of the top and a control section that measures the window."""
    run = sr.Run("cost", 30.0, float(os.environ["SIGNOFF_VDD"]), trim=True)
    text = sr.deck(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder).read_text()
    text = text.replace(f".include {sr.rel(sr.ROOT / 'spice/sertel.spice', folder)}", f".include {top.name}")
    head = text.split("\n.save ", 1)[0]
    t0, t1 = WINDOW
    return head + "\n" + "\n".join([
        ".save v(locked)",
        f".tran 100p {t1}",
        ".control",
        f"stop when time > {t0}",
        "run",
        "rusage all",
        "delete all",
        "resume",
        "rusage all",
        "quit",
        ".endc",
        ".end"]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    files = [os.environ["SIGNOFF_NETLIST"], str(sr.ROOT / "spice/ctrl.spice"),
             os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")]
    started = {}
    for name, kept in COPIES.items():
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        top = where / "top.spice"
        top.write_text(top_copy(kept))
        (where / "run.sp").write_text(deck(where, top))
        log = open(where / "run.log", "w")
        started[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    cpu = {}
    for name, process in started.items():
        code, cpu[name] = sr.wait_cpu(process)
        sr.check_exit(name, folder / name, code)
    for name in COPIES:
        text = (folder / name / "run.log").read_text(errors="replace")
        sm.check_log(name, text, folder / name / "run.log")
        blocks = sm.parse_rusage(text)
        if len(blocks) != 2:
            raise sm.MeasureError(f"{name}: {len(blocks)} rusage blocks, 2 expected")
        figures = window_cost(blocks[0], blocks[1], WINDOW[1] - WINDOW[0])
        mos = devices.count(devices.read(files + [str(folder / name / "top.spice")]), "sertel")["mos_instances"]
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4g}")
        print(f"{name}_cpu_s = {cpu[name]:.1f}")
        print(f"{name}_mos = {int(mos)}")


if __name__ == "__main__":
    try:
        main()
    except (sm.MeasureError, RuntimeError, KeyError) as error:
        print(f"costmap bench failed: {error}", file=sys.stderr)
        sys.exit(1)
