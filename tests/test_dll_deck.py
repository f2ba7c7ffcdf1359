"""Tests of the dll bench's measurements (benches/dll.sp, its .control section): the line as 16 tap spacings, the
delay that DLL_RST sets, the lock error, the controller's lock rule, and the run's end (5 cycles after LOCKED, or the
cap of 80 cycles after DLL_RST), run by ngspice on synthetic waveforms."""
import os
import re
import shutil
import subprocess

import pytest

_HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(_HERE, "..", "benches", "dll.sp")
T = 10e-9
EDGE = 50e-12
# the bench's timing: EN and DLL_RST rise after CLK edge 6, DLL_RST falls after edge J0 (CLK edge j at 2 ns + j T)
J_EN = 6
J0 = 10
T_LINE = 2.5e-9 + J_EN * T


@pytest.fixture(autouse=True)
def tools_present():
    """A check that can't run fails: no skip when a tool is missing."""
    assert not (shutil.which("ngspice") is None), "ngspice not installed"


def control_section():
    text = open(DECK).read()
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert m, "no .control section in the dll bench"
    return m.group(0)


def pwl(name, node, events, v=1.2):
    """events: sorted (time, level 0/1); a 50 ps edge at each change."""
    pts, lev = ["0 0"], 0
    for t, x in events:
        if x != lev:
            pts += ["%.6e %g" % (t, lev * v), "%.6e %g" % (t + EDGE, x * v)]
            lev = x
    return "%s %s 0 pwl(%s)" % (name, node, " ".join(pts))


def flag_events(values):
    """values[j]: the flag's level at CLK edge j (edges at 2 ns + j T); it changes 1 ns before the edge."""
    return [(2e-9 + j * T - 1e-9, x) for j, x in enumerate(values)]


def deck(delays, bbpd, win, fine, load_ohm=12e3, tstop=None):
    """delays[k]: TAP0 to TAP16 of the edge launched at T_LINE + k T (the first after EN; evenly spread over the 16
    spacings); the flags' lists run over the CLK edges from 0."""
    ncyc = len(delays)
    tstop = tstop or (T_LINE + ncyc * T)
    lines = ["dll measurement test", ".param tstop=%g" % tstop]
    for n in range(17):
        ev = []
        for k in range(ncyc):
            t0 = T_LINE + k * T + n * delays[k] / 16
            ev += [(t0, 1), (t0 + T / 2, 0)]
        lines.append(pwl("vt%d" % n, "tap%d" % n, ev))
    for name, vals in (("bbpd", bbpd), ("win", win), ("fine", fine)):
        lines.append(pwl("v" + name, name, flag_events(vals)))
    # the gear nodes the deck probes inside the DLL: a stand-in subcircuit
    lines += [".subckt gearfake p", "rp p 0 1k", "vc c 0 1.2", "vd done 0 1.2", "vb bb 0 0", ".ends",
              "xdut dum gearfake", "vvc vctrl 0 0.55", "vdut vddd 0 1.2", "rload vddd 0 %g" % load_ohm,
              ".tran 50p {tstop}", control_section(), ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    (tmp_path / "d.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    out = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return r, {k: float(v) for k, v in out.items() if re.match(r"^[-+0-9.eE]+$", v)}


def lock_edge(bb, ok, j0=J0):
    """Reference of the controller's rule (rtl/README.md, Start and lock), written apart from the deck."""
    hist = []
    for j in range(j0 + 4, len(bb)):
        if ok[j - 2]:
            hist = (hist + [bb[j - 2] != bb[j - 3]])[-16:]
        else:
            hist = []
        if sum(hist) >= 4:
            return j
    return None


def scenario(n=60, fine_from=26, alt_from=30, drop=None):
    fine = [1 if j >= fine_from and j != drop else 0 for j in range(n)]
    win = [1 if j >= 16 else 0 for j in range(n)]
    bb = [0 if j < alt_from else (1 if (j - alt_from) % 2 == 0 else 0) for j in range(n)]
    return bb, win, fine


def delays_for(n_edges, reset=6e-9, lock=10.008e-9):
    """One delay a line edge (launched after CLK edges 6, 7, ...): the reset delay for the first 6, then near T."""
    ncyc = n_edges - J_EN
    return [reset] * 6 + [lock] * (ncyc - 6)


def test_lock_rule_known_answer(tmp_path):
    bb, win, fine = scenario()
    # by hand: alternations enter the history at edges 32..35 (samples of edges 30..33 against the one before)
    assert lock_edge(bb, [f & w for f, w in zip(fine, win)]) == 35
    r, out = run(tmp_path, deck(delays_for(60), bb, win, fine))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert out["lock_cycles"] == 25
    # a FINE dropout at edge 32 clears the history: lock three edges later
    bb, win, fine = scenario(drop=32)
    assert lock_edge(bb, [f & w for f, w in zip(fine, win)]) == 38
    _, out2 = run(tmp_path, deck(delays_for(60), bb, win, fine))
    assert out2["lock_cycles"] == 28


def test_run_ends_after_lock(tmp_path):
    """The run stops 5 cycles after LOCKED (and 25 ns for the last edges' lines), not at the deck's tstop."""
    bb, win, fine = scenario()
    _, out = run(tmp_path, deck(delays_for(60), bb, win, fine))
    assert out["sim_end_ns"] == pytest.approx(2 + (35 + 5) * 10 + 25, abs=0.5)
    assert 5 <= out["cycles_after_lock"] <= 6


def test_cap_without_lock(tmp_path):
    """No alternations: the run goes to the cap (80 cycles after DLL_RST's fall) and prints 999 and 10000."""
    bb, win, fine = scenario(n=96, alt_from=999)
    _, out = run(tmp_path, deck(delays_for(96, lock=10.03e-9), bb, win, fine))
    assert out["lock_cycles"] == 999
    assert out["lock_error_ps"] == 10000
    assert out["last_cycle_error_ps"] == pytest.approx(30.0, abs=1.0)
    assert out["sim_end_ns"] == pytest.approx(2 + (J0 + 80) * 10 + 25, abs=0.5)


def test_line_delay_and_error(tmp_path):
    bb, win, fine = scenario()
    delays = delays_for(60)
    _, out = run(tmp_path, deck(delays, bb, win, fine))
    # the edge launched after DLL_RST's fall (102 ns) is line edge 4 (102.5 ns): 6 ns; after lock: 8 ps off T
    assert out["min_delay_ns"] == pytest.approx(6.0, abs=0.005)
    assert out["lock_error_ps"] == pytest.approx(8.0, abs=1.0)
    assert out["tap_spacing_max_err_ps"] == pytest.approx(0.5, abs=0.3)
    assert out["power_uw"] == pytest.approx(120.0, rel=0.01)
    # unequal errors: the worst after lock is taken, wherever it lies (LOCKED at edge 35 is line edge 29)
    d2 = list(delays)
    d2[31] = 10.015e-9
    _, out2 = run(tmp_path, deck(d2, bb, win, fine))
    assert out2["lock_error_ps"] == pytest.approx(15.0, abs=1.0)
    d3 = list(delays)
    d3[33] = 9.985e-9
    _, out3 = run(tmp_path, deck(d3, bb, win, fine))
    assert out3["lock_error_ps"] == pytest.approx(15.0, abs=1.0)
    # an error before LOCKED is not counted
    d4 = list(delays)
    d4[27] = 10.05e-9
    _, out4 = run(tmp_path, deck(d4, bb, win, fine))
    assert out4["lock_error_ps"] == pytest.approx(8.0, abs=1.0)


def test_two_period_line_fails(tmp_path):
    """A line of two periods reads as 20 ns (16 hops of 1.25 ns), not as 10 ns with no error."""
    bb, win, fine = scenario()
    delays = [20.004e-9] * 54
    _, out = run(tmp_path, deck(delays, bb, win, fine))
    # no lock rule applies here (the flags say FINE): the error is that of a two-period line
    assert out["lock_error_ps"] == pytest.approx(10004.0, abs=2.0)
    assert out["min_delay_ns"] == pytest.approx(20.004, abs=0.005)


def test_missing_tap_fails(tmp_path):
    bb, win, fine = scenario()
    text = deck([10e-9] * 54, bb, win, fine)
    text = re.sub(r"^vt16 tap16 0 pwl\(.*\)$", "vt16 tap16 0 0", text, flags=re.M)
    r, out = run(tmp_path, text)
    assert r.returncode != 0 or "lock_error_ps" not in out or "rror" in r.stdout + r.stderr


def _saved_and_read(path):
    """The nodes a deck's .save keeps, and the v(...) nodes its .control section reads."""
    text = open(path).read()
    save = " ".join(re.findall(r"^\.save(.*(?:\n\+.*)*)", text, re.M)).lower()
    kept = set(re.findall(r"v\(([^)]+)\)", save))
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    read = set(re.findall(r"v\(([^)]+)\)", m.group(0).lower()))
    # tap$&n: the loop over the 16 taps, tap1 ... tap16
    if "tap$&n" in read:
        read = (read - {"tap$&n"}) | {"tap%d" % n for n in range(1, 17)}
    return kept, read


@pytest.mark.parametrize("deck_name", ["dll.sp", "dll_fine.sp"])
def test_control_reads_only_saved_nodes(deck_name):
    """A node the measures read but .save leaves out makes every measure fail after the whole run."""
    kept, read = _saved_and_read(os.path.join(_HERE, "..", "benches", deck_name))
    assert read - kept == set(), "read but not saved: %s" % sorted(read - kept)
