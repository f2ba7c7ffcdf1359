"""Tests of flow/ctrl_spice.py, which writes spice/ctrl.spice from the RTL's trim bracket and the wrapper's bit map:
the committed file is what the RTL gives, the bracket moves the MS ports, no complement and no DTH is ever bridged,
and a missing or doubled parameter, or a bracket outside taps 1..24, fails."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "flow" / "ctrl_spice.py")
cs = importlib.util.module_from_spec(_spec)
sys.modules["ctrl_spice"] = cs
_spec.loader.exec_module(cs)

BITS = cs.bit_map((ROOT / "rtl" / "sertel_cosim.sv").read_text())


def subckt_ports(text):
    joined = re.sub(r"\n\+", " ", text)
    line = [ln for ln in joined.splitlines() if ln.startswith(".subckt ctrl ")]
    assert len(line) == 1
    return line[0].split()[2:]


def test_committed_file_is_generated():
    assert cs.main(["--check"]) == 0


def test_bracket_read_from_parameters():
    text = "module m #(\n    parameter int M_LO = 6,\n    parameter int M_HI = 14\n) (\n"
    assert cs.bracket(text) == (6, 14)


@pytest.mark.parametrize("text", [
    "parameter int M_LO = 6,\n",  # M_HI missing
    "parameter int M_LO = 6,\nparameter int M_HI = 14)\nparameter int M_HI = 15,\n",  # doubled
    "parameter int M_LO = 0,\nparameter int M_HI = 14)\n",  # below tap 1
    "parameter int M_LO = 6,\nparameter int M_HI = 25)\n",  # past tap 24
    "parameter int M_LO = 14,\nparameter int M_HI = 6)\n",  # swapped
])
def test_bad_bracket_fails(text):
    with pytest.raises(cs.SourceError):
        cs.bracket(text)


@pytest.mark.parametrize("lo, hi", [(5, 13), (3, 11)])
def test_ports_follow_the_bracket(lo, hi):
    ports = subckt_ports(cs.render(lo, hi, BITS))
    ms = [int(p[2:]) for p in ports if re.fullmatch(r"MS\d+", p)]
    assert ms == list(range(lo, hi + 1))
    assert not any(re.fullmatch(r"(SEB|SOB|WB|MSB|DTH)\d+", p) for p in ports)
    assert ports[-2:] == ["LOCKED", "LOCK_FAIL"] and ports[:2] == ["CLK", "RST_N"]
    # 27 inputs + 99 outputs - unbridged (24 - n MS)
    n = hi - lo + 1
    assert len(ports) == 27 + 99 - (24 - n)
    assert "W9" in ports and "W10" not in ports


def test_cosim_keeps_every_output():
    text = cs.render(5, 13, BITS)
    adut = re.sub(r"\n\+", " ", text).split("\nadut ")[1].splitlines()[0]
    vecs = re.findall(r"\[([^\]]*)\]", adut)
    assert len(vecs[0].split()) == 27 and len(vecs[1].split()) == 99
    assert vecs[1].split()[0] == "d_lock_fail" and vecs[1].split()[-1] == "d_vreg_en"
    assert vecs[0].split()[0] == "d_fine" and vecs[0].split()[-1] == "d_clk"


def test_bridged_known_answers():
    assert cs.bridged("MS5", 5, 13) and cs.bridged("MS13", 5, 13)
    assert not cs.bridged("MS4", 5, 13) and not cs.bridged("MS14", 5, 13)
    assert not cs.bridged("DTH0", 5, 13) and cs.bridged("DTHB0", 5, 13)
    assert cs.bridged("M4", 5, 13) and cs.bridged("SE8", 5, 13) and cs.bridged("W9", 5, 13)
    # complements are made inside the analog blocks (R18, R23): never bridged, even if the wrapper held them
    for name in ("SEB0", "SOB7", "WB9", "MSB5", "MSB13"):
        assert not cs.bridged(name, 5, 13)


def test_garbled_bit_map_fails():
    with pytest.raises(cs.SourceError):
        cs.bit_map("//   din[0]   CLK\n//   din[2]   EN\n`timescale 1ns/1ps\n")  # gap at din[1]
    with pytest.raises(cs.SourceError):
        cs.bit_map("module x; endmodule\n")
