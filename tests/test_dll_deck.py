"""Tests of the dll bench's measurements (benches/dll.sp, its .control section): the line as 16 tap spacings, the
delay that DLL_RST sets, the lock error and the controller's lock rule, run by ngspice on synthetic waveforms."""
import os
import re
import shutil
import subprocess

import pytest

_HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(_HERE, "..", "benches", "dll.sp")
T = 10e-9
EDGE = 50e-12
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


def deck(delays, bbpd, win, fine, ncyc=40, load_ohm=12e3):
    """delays[k]: TAP0 to TAP16 of the edge launched at 2.5 ns + k T (evenly spread over the 16 spacings)."""
    lines = ["dll measurement test", ".param tstop=%g" % (ncyc * T + 2e-9)]
    for n in range(17):
        ev = []
        for k in range(ncyc):
            t0 = 2.5e-9 + k * T + n * delays[k] / 16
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
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    out = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return r, {k: float(v) for k, v in out.items() if re.match(r"^[-+0-9.eE]+$", v)}


def lock_edge(bb, ok, j0=4):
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


def scenario(n=40, fine_from=20, alt_from=24, drop=None):
    fine = [1 if j >= fine_from and j != drop else 0 for j in range(n)]
    win = [1 if j >= 10 else 0 for j in range(n)]
    bb = [0 if j < alt_from else (1 if (j - alt_from) % 2 == 0 else 0) for j in range(n)]
    return bb, win, fine


def test_lock_rule_known_answer(tmp_path):
    bb, win, fine = scenario()
    # by hand: alternations enter the history at edges 26..29 (samples of edges 24..27 against the one before)
    assert lock_edge(bb, [f & w for f, w in zip(fine, win)]) == 29
    delays = [6e-9] * 6 + [10.008e-9] * 34
    r, out = run(tmp_path, deck(delays, bb, win, fine))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert out["lock_cycles"] == 25
    # a FINE dropout at edge 26 clears the history: lock three edges later
    bb, win, fine = scenario(drop=26)
    assert lock_edge(bb, [f & w for f, w in zip(fine, win)]) == 32
    _, out2 = run(tmp_path, deck(delays, bb, win, fine))
    assert out2["lock_cycles"] == 28


def test_line_delay_and_error(tmp_path):
    bb, win, fine = scenario()
    delays = [6e-9] * 6 + [10.008e-9] * 34
    _, out = run(tmp_path, deck(delays, bb, win, fine))
    # the edge launched after 42 ns is cycle 4 (42.5 ns): 6 ns; the cycles after lock: 8 ps off T
    assert out["min_delay_ns"] == pytest.approx(6.0, abs=0.005)
    assert out["lock_error_ps"] == pytest.approx(8.0, abs=1.0)
    assert out["tap_spacing_max_err_ps"] == pytest.approx(0.5, abs=0.3)
    assert out["power_uw"] == pytest.approx(120.0, rel=0.01)
    # unequal errors: the worst after lock is taken, wherever it lies
    d2 = list(delays)
    d2[33] = 10.015e-9
    _, out2 = run(tmp_path, deck(d2, bb, win, fine))
    assert out2["lock_error_ps"] == pytest.approx(15.0, abs=1.0)
    d3 = list(delays)
    d3[35] = 9.985e-9
    _, out3 = run(tmp_path, deck(d3, bb, win, fine))
    assert out3["lock_error_ps"] == pytest.approx(15.0, abs=1.0)


def test_two_period_line_fails(tmp_path):
    """A line of two periods reads as 20 ns (16 hops of 1.25 ns), not as 10 ns with no error."""
    bb, win, fine = scenario()
    delays = [20.004e-9] * 40
    _, out = run(tmp_path, deck(delays, bb, win, fine))
    # no lock rule applies here (the flags say FINE): the error is that of a two-period line
    assert out["lock_error_ps"] == pytest.approx(10004.0, abs=2.0)
    assert out["min_delay_ns"] == pytest.approx(20.004, abs=0.005)


def test_no_lock_without_alternations(tmp_path):
    bb, win, fine = scenario(alt_from=99)
    delays = [6e-9] * 6 + [10.03e-9] * 34
    _, out = run(tmp_path, deck(delays, bb, win, fine))
    assert out["lock_cycles"] == 999
    assert out["lock_error_ps"] == 10000
    assert out["last_cycle_error_ps"] == pytest.approx(30.0, abs=1.0)


def test_missing_tap_fails(tmp_path):
    bb, win, fine = scenario()
    text = deck([10e-9] * 40, bb, win, fine)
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
