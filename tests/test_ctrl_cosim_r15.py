"""R15 through ngspice's d_cosim (spice/ctrl.spice and the Verilator library of `make cosim`): with the
whole-sensor deck's timing (CLK rising at 0, 10, 20 ns ...; RST_N up at 5.1 ns; LOAD high from 38 to 52 ns; EN at
60 ns) M reads back M_IN from the 40 ns edge on, and reads 0 before it; a LOAD over the 10 ns edge only (the first
cut's deck) is lost. Also: EN reaches VREG_EN and DLL_RST, and the bridged selects (true lines only: the blocks
make the complements) rest at their idle levels."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "cosim" / "sertel_cosim.so"
VDD = 1.2

@pytest.fixture(autouse=True)
def tools_present():
    """A check that can't run fails: no skip when a tool is missing."""
    assert not (shutil.which("ngspice") is None or not LIB.exists()), "ngspice or the co-simulation library (make cosim) is missing"


def ports():
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "ctrl.spice").read_text())
    return [ln for ln in text.splitlines() if ln.startswith(".subckt ctrl ")][0].split()[2:]


def first_tap():
    """The first MS port of the subcircuit: the trim bracket's lowest tap."""
    return min(int(p[2:]) for p in ports() if re.fullmatch(r"MS\d+", p))


def deck(folder, m_in, nc_in, load):
    (folder / "ctrl.spice").write_text((ROOT / "spice" / "ctrl.spice").read_text().replace("$ROOT", str(ROOT)))
    tie = {"CLK": "clk", "RST_N": "rst_n", "EN": "en", "TRIM": "0", "LOAD": "load", "EARLY": "0", "BBPD": "0",
           "WIN": "0", "FINE": "0"}
    nodes = []
    for p in ports():
        if p in tie:
            nodes.append(tie[p])
        elif p.startswith("M_IN"):
            nodes.append("vh" if (m_in >> int(p[4:])) & 1 else "0")
        elif p.startswith("NC_IN"):
            nodes.append("vh" if (nc_in >> int(p[5:])) & 1 else "0")
        else:
            nodes.append(p.lower())
    l0, l1 = load
    meas = []
    for t in (35, 45, 59):
        meas += [f"meas tran m{k}_{t} find v(m{k}) at={t}n" for k in range(5)]
        meas += [f"meas tran nc{k}_{t} find v(nc{k}) at={t}n" for k in range(13)]
    meas += ["meas tran vreg_75 find v(vreg_en) at=75n", "meas tran dllrst_75 find v(dll_rst) at=75n",
             "meas tran se0_75 find v(se0) at=75n", "meas tran so0_75 find v(so0) at=75n",
             "meas tran se1_75 find v(se1) at=75n", "meas tran w9_75 find v(w9) at=75n",
             f"meas tran ms_75 find v(ms{first_tap()}) at=75n", "meas tran dthb0_75 find v(dthb0) at=75n"]
    saved = [f"v(m{k})" for k in range(5)] + [f"v(nc{k})" for k in range(13)]
    saved += ["v(vreg_en)", "v(dll_rst)", "v(se0)", "v(so0)", "v(se1)", "v(w9)", f"v(ms{first_tap()})", "v(dthb0)"]
    text = f"""ctrl alone: the whole-sensor deck's reset, LOAD and EN timing (R15)
.param vdd={VDD}
.include ctrl.spice
vvh vh 0 {VDD}
vclk clks 0 pulse(0 {VDD} 0 60p 60p 4.94n 10n)
rclk clks clk 50
vrst s_rst 0 pwl(0 0 5n 0 5.1n {VDD})
rrst s_rst rst_n 100
vload s_load 0 pwl(0 0 {l0}n 0 {l0 + 0.1}n {VDD} {l1}n {VDD} {l1 + 0.1}n 0)
rload s_load load 100
ven s_en 0 pwl(0 0 60n 0 60.1n {VDD})
ren s_en en 100
x1 {' '.join(nodes)} ctrl
.save {' '.join(saved)}
.tran 100p 80n
.control
set num_threads=1
run
{chr(10).join(meas)}
quit
.endc
.end
"""
    (folder / "run.sp").write_text(text)


def simulate(tmp_path, m_in, nc_in, load):
    deck(tmp_path, m_in, nc_in, load)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    vals = {k: float(v) for k, v in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", r.stdout, re.M)}

    def bus(name, width, t):
        return sum(1 << k for k in range(width) if vals[f"{name}{k}_{t}"] > VDD / 2)

    return vals, bus


def test_deck_timing_loads(tmp_path):
    vals, bus = simulate(tmp_path, 7, 4321, (38, 52))
    assert bus("m", 5, 35) == 0 and bus("nc", 13, 35) == 0
    assert bus("m", 5, 45) == 7 and bus("nc", 13, 45) == 4321
    assert bus("m", 5, 59) == 7
    assert vals["vreg_75"] > 0.9 * VDD and vals["dllrst_75"] > 0.9 * VDD
    # at rest: N = 0 (SE0 and SO0 on, no interpolator unit on the odd side), no sensing tap, dither 0
    assert vals["se0_75"] > 0.9 * VDD and vals["so0_75"] > 0.9 * VDD and vals["se1_75"] < 0.1 * VDD
    assert vals["w9_75"] < 0.1 * VDD and vals["ms_75"] < 0.1 * VDD and vals["dthb0_75"] > 0.9 * VDD


def test_first_cut_load_is_lost(tmp_path):
    _, bus = simulate(tmp_path, 7, 4321, (8, 12))
    assert bus("m", 5, 45) == 0 and bus("nc", 13, 59) == 0
