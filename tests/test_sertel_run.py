"""Short tests of the whole-sensor run wrapper (benches/sertel_run.py) and the sensor bench's choices
(benches/sensor.py): a simulator that ends on a signal is reported as a crash (R20), decks name their files by
relative paths, the restarts' LOAD edges and the supply move, and the supply row's other end."""
import os
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sensor  # noqa: E402
import sertel_meas as sm  # noqa: E402
import sertel_run as sr  # noqa: E402


def test_a_run_ended_by_a_signal_is_a_crash_with_its_deck(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGSEGV)"])
    code = process.wait()
    assert code == -signal.SIGSEGV
    with pytest.raises(sm.MeasureError) as caught:
        sr.check_exit("trim30", tmp_path, code)
    text = str(caught.value)
    assert f"signal {int(signal.SIGSEGV)}" in text and "crashed" in text and str(tmp_path / "run.sp") in text


def test_a_failed_exit_is_not_a_crash_and_a_clean_exit_passes(tmp_path):
    with pytest.raises(sm.MeasureError) as caught:
        sr.check_exit("hot", tmp_path, 1)
    assert "exit 1" in str(caught.value) and "signal" not in str(caught.value)
    sr.check_exit("hot", tmp_path, 0)


def test_rel_is_a_short_relative_path(tmp_path):
    folder = tmp_path / "spec" / "sensor" / "ss_temp_-20" / "trim30"
    folder.mkdir(parents=True)
    target = tmp_path / "spec" / "sensor" / "ss_temp_-20" / "cells.spice"
    target.write_text("* cells\n")
    assert sr.rel(target, folder) == os.path.join("..", "cells.spice")


def test_deck_names_every_file_by_a_relative_path_and_writes_as_it_goes(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    path = sr.deck(sr.Run("cold", -20.0, 1.14, trim=False, m_in=9), header, netlist, folder)
    text = path.read_text()
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes and not any(os.path.isabs(word) for word in includes)
    assert all((folder / word).exists() for word in includes[:3])
    writes = [line for line in text.splitlines() if line.strip().startswith("write ")]
    assert len(writes) == 2 and all(line.split()[1] == "run.raw" for line in writes)
    assert ".options klu" in text
    # M_IN = 9 = 0b01001 on the five M_IN sources, LOAD after the reset's release, EN after LOAD
    levels = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines() if line.startswith("VM_IN")}
    assert [levels[f"VM_IN{k}"] != "dc 0" for k in range(5)] == [True, False, False, True, False]
    assert sr.T_RST < 20e-9 < sr.T_LOAD[0] < 40e-9 < sr.T_LOAD[1] < sr.T_EN


def test_a_ripple_run_has_the_square_from_power_up_and_restarts_wait_for_lock(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    run = sr.Run("ripple", 29.4, 1.2, trim=False, m_in=8, ripple_mv=40.0, restarts=(6, 7, 8))
    text = sr.deck(run, header, netlist, tmp_path).read_text()
    assert "VRIP vsup1 vsup0 pulse(-0.02 0.02 3e-08 1e-09 1e-09 3.9e-08 8e-08)" in text
    assert "stop when v(locked) > 1.104" in text and "stop when v(code_valid)" not in text
    plain = sr.deck(sr.Run("hot", 85.0, 1.2, trim=False, m_in=8), header, netlist, tmp_path).read_text()
    assert "VRIP vsup1 vsup0 dc 0" in plain and "stop when v(code_valid) > 1.104" in plain


def test_event_lines_set_the_restarts_or_the_supply_move_but_not_both():
    # restarts on the decisions of weight 8, 4, 2: LOAD edges 30, 0 and 50 ns after a multiple of 80 ns, since the
    # ripple rises at 30 ns + k x 80 ns and decision d leaves 10 + 30 (d - 1) ns after its search's edge
    run = sr.Run("ripple", 29.4, 1.2, trim=False, m_in=8, ripple_mv=40.0, restarts=(6, 7, 8))
    assert sr.restart_residues(run) == [30, 0, 50]
    assert sr.restart_residues(sr.Run("r", 29.4, 1.2, trim=False, m_in=8, ripple_mv=40.0, restarts=(9, 1))) == [20, 20]
    lines = sr.event_lines(run)
    assert [line.strip() for line in lines if line.strip().startswith("while")] == [
        f"while (e_ns - {r}) - 80 * floor((e_ns - {r}) / 80) > 0.5" for r in (30, 0, 50)]
    assert sum("let e_ns = e_ns + 280" in line for line in lines) == 3
    load = [line for line in lines if "alter @vload[pwl]" in line]
    assert len(load) == 1 and load[0].count("$&l") == 12 and f"{sr.T_LOAD[0]} 0 {sr.T_LOAD[0] + 1e-10} 1.2" in load[0]
    assert sr.event_lines(sr.Run("hot", 85.0, 1.2, trim=False, m_in=9, ripple_mv=40.0)) == []
    with pytest.raises(sm.MeasureError):                                  # restarts need the ripple
        sr.event_lines(sr.Run("bad", 29.4, 1.2, trim=False, m_in=8, restarts=(7,)))
    with pytest.raises(sm.MeasureError):                                  # a conversion has 9 decisions
        sr.restart_residues(sr.Run("bad", 29.4, 1.2, trim=False, m_in=8, ripple_mv=40.0, restarts=(10,)))
    move = sr.event_lines(sr.Run("cold", -20.0, 1.14, trim=False, m_in=9, vdd_after=1.26, codes=2))
    assert any("alter @vmove[pwl]" in line and line.rstrip().endswith(f"{1.26 - 1.14} ]") for line in move)
    # the restart: LOAD keeps its first pulse and gets a second one, at 1.14 V high, after the settling time
    load = [line for line in move if "alter @vload[pwl]" in line]
    assert len(load) == 1 and "$&t_c 0 $&t_d 1.14 $&t_e 1.14 $&t_f 0 ]" in load[0]
    assert f"{sr.T_LOAD[0]} 0 {sr.T_LOAD[0] + 1e-10} 1.14" in load[0]
    assert any(line.strip() == f"let t_c = t_b + {sr.T_SUPPLY_SETTLE}" for line in move)
    down = sr.event_lines(sr.Run("hot", 85.0, 1.26, trim=False, m_in=9, vdd_after=1.14, codes=2))
    assert any(line.rstrip().endswith(f"{1.14 - 1.26} ]") for line in down)
    assert sr.event_lines(sr.Run("hot", 85.0, 1.2, trim=False, m_in=9)) == []
    with pytest.raises(sm.MeasureError):
        sr.event_lines(sr.Run("bad", 30.0, 1.2, trim=True, ripple_mv=40.0, vdd_after=1.26))
    with pytest.raises(sm.MeasureError):
        sr.event_lines(sr.Run("bad", 30.0, 1.2, trim=True, vdd_after=1.26))   # LOAD would restart the trim


def _restart_waves(vreg_step_mv):
    t = np.linspace(0, 2.2e-6, 22001)
    load = np.where((t > 38e-9) & (t < 52e-9) | (t > 1.2e-6) & (t < 1.215e-6), 1.14, 0.0)
    vreg = 1.0 + np.where(t > 1.3e-6, vreg_step_mv * 1e-3, 0.0)
    return t, {"v(load)": load, "v(xs.vreg)": vreg}


def test_the_supply_code_is_the_restarted_conversions_and_vreg_must_have_settled():
    run = sr.Run("cold_m9", -20.0, 1.14, trim=False, m_in=9, vdd_after=1.26, codes=2)
    rises = np.array([1.0e-6, 1.27e-6, 1.9e-6])     # the first code; one too soon after the restart; the restarted
    t, raw = _restart_waves(0.0)
    chosen, moved = sr.restarted_code(run, t, raw, rises)
    assert chosen == [1.0e-6, 1.9e-6] and abs(moved) < 1e-9
    t, raw = _restart_waves(0.3)                     # VREG still moving by 0.3 mV during the restarted conversion
    with pytest.raises(sm.MeasureError):
        sr.restarted_code(run, t, raw, rises)
    t, raw = _restart_waves(0.0)
    raw["v(load)"] = np.where(t < 52e-9, raw["v(load)"], 0.0)    # no second LOAD pulse
    with pytest.raises(sm.MeasureError):
        sr.restarted_code(run, t, raw, rises)
    with pytest.raises(sm.MeasureError):
        sr.restarted_code(run, *_restart_waves(0.0), np.array([1.0e-6, 1.27e-6]))   # no code after the restart


def test_the_supply_row_moves_to_the_far_end():
    assert sensor.other_end(1.14) == 1.26
    assert sensor.other_end(1.26) == 1.14
    runs = sensor.measure_runs(9, 1.14, "ss")
    assert [r.vdd_after for r in runs] == [1.26, 1.26] and [r.codes for r in runs] == [2, 2]
    assert [r.name for r in runs] == ["cold_m9", "hot_m9"] and [r.temp for r in runs] == [-20.0, 85.0]
    typical = sensor.measure_runs(9, 1.2, "tt")
    assert [r.vdd_after for r in typical] == [0.0] * 4 and [r.name for r in typical][2:] == ["clean_m9", "ripple_m9"]
    assert [r.ripple_mv for r in typical] == [0.0, 0.0, 0.0, 40.0] and typical[3].restarts == (6, 7, 8)


def test_mux_taps_reads_the_cores_select_ports(tmp_path):
    good = tmp_path / "core.spice"
    good.write_text(".subckt core CKC VREF EN MS6 MS7\n+ MS8 COUT VREG VDD VSS\n.ends core\n")
    assert sr.mux_taps(good) == [6, 7, 8]
    assert sr.mux_taps() == list(range(sr.mux_taps()[0], sr.mux_taps()[-1] + 1))
    gap = tmp_path / "gap.spice"
    gap.write_text(".subckt core CKC MS6 MS8 COUT VDD VSS\n.ends\n")
    with pytest.raises(sm.MeasureError):
        sr.mux_taps(gap)
    none = tmp_path / "none.spice"
    none.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(sm.MeasureError):
        sr.mux_taps(none)


def test_wait_cpu_counts_the_childs_cpu_and_its_signal():
    busy = subprocess.Popen([sys.executable, "-c",
                             "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"])
    code, cpu = sr.wait_cpu(busy)
    assert code == 0 and 0.4 < cpu < 2.0 and busy.returncode == 0
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.5)"])
    code, cpu = sr.wait_cpu(idle)
    assert code == 0 and cpu < 0.3                   # half a second of wall time, little CPU
    crash = subprocess.Popen([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGSEGV)"])
    code, _ = sr.wait_cpu(crash)
    assert code == -signal.SIGSEGV


def test_the_earliest_search_follows_the_controllers_hold(tmp_path):
    # EN rises after the 60 ns edge: 70 ns is the first edge with EN high, and the hold counts from there
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("  localparam logic [7:0] VREG_HOLD = 8'd80;\n")
    assert sr.search_earliest(rtl) == pytest.approx(870e-9, abs=1e-15)
    rtl.write_text("  localparam logic [7:0] VREG_HOLD = 8'd40;\n")
    assert sr.search_earliest(rtl) == pytest.approx(470e-9, abs=1e-15)
    rtl.write_text("  // no hold\n")
    with pytest.raises(sm.MeasureError):
        sr.search_earliest(rtl)


def test_the_first_restart_waits_for_the_hold():
    run = sr.Run("ripple", 29.4, 1.2, trim=False, m_in=8, ripple_mv=40.0, restarts=(6, 7, 8))
    go = round(sr.search_earliest() * 1e9) + 20
    lines = sr.event_lines(run)
    assert f"      if e_ns < {go}" in lines and f"        let e_ns = {go}" in lines
    assert lines.index(f"      if e_ns < {go}") < next(k for k, x in enumerate(lines) if x.strip().startswith("while"))
