"""spice/ctrl.spice against the controller's port list and the co-simulation wrapper's bit map
(rtl/sertel_cosim.sv): every analog port reaches the wrapper bit of the same name, in d_cosim's order
(first node of each list = the vector's most significant bit); only the outputs an analog block reads are
bridged (R18, R23): the true selects, MS on the trim bracket's taps (rtl/sertel_ctrl.sv's M_LO, M_HI) and DTHB;
no complement (the blocks make them with their own kit gates on VDD) and no DTH."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def rtl_bracket():
    text = (ROOT / "rtl" / "sertel_ctrl.sv").read_text()
    lo = int(re.search(r"parameter\s+int\s+M_LO\s*=\s*(\d+)", text).group(1))
    hi = int(re.search(r"parameter\s+int\s+M_HI\s*=\s*(\d+)", text).group(1))
    return lo, hi


M_LO, M_HI = rtl_bracket()


def expand(spec):
    out = []
    for name, width in spec:
        if width == 1:
            out.append(name)
        elif isinstance(width, tuple):
            out += [f"{name}{i}" for i in range(width[0], width[1] + 1)]
        else:
            out += [f"{name}{i}" for i in range(width)]
    return out


INPUTS = expand([("CLK", 1), ("RST_N", 1), ("EN", 1), ("TRIM", 1), ("M_IN", 5), ("NC_IN", 13), ("LOAD", 1),
                 ("EARLY", 1), ("BBPD", 1), ("WIN", 1), ("FINE", 1)])
# The wrapper's whole output vector (d_cosim drives every bit) ...
COSIM_OUTPUTS = expand([("VREG_EN", 1), ("DLL_RST", 1), ("SE", 9), ("SO", 8), ("W", 10), ("MS", (1, 24)),
                        ("DTHB", 2), ("CODE", 9), ("CODE_VALID", 1), ("AVG", 13), ("AVG_VALID", 1), ("M", 5),
                        ("NC", 13), ("LOCKED", 1), ("LOCK_FAIL", 1)])
# ... and the subcircuit's output ports: only what a block reads.
OUTPUTS = expand([("VREG_EN", 1), ("DLL_RST", 1), ("SE", 9), ("SO", 8), ("W", 10), ("MS", (M_LO, M_HI)),
                  ("DTHB", 2), ("CODE", 9), ("CODE_VALID", 1), ("AVG", 13), ("AVG_VALID", 1), ("M", 5),
                  ("NC", 13), ("LOCKED", 1), ("LOCK_FAIL", 1)])
NOUT = len(COSIM_OUTPUTS)  # 99


def spice_statements(text):
    """Logical lines: continuations joined, comments dropped."""
    stmts = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and stmts:
            stmts[-1] += " " + line[1:]
        else:
            stmts.append(line)
    return stmts


def bit_map(text):
    """{(vector, bit): port bit name} from the wrapper's header lines such as 'din[8:4]  M_IN[4:0]'."""
    m = {}
    for vec, hi, lo, name, nhi, nlo in re.findall(
            r"(din|dout)\[(\d+)(?::(\d+))?\]\s+([A-Z_]+)(?:\[(\d+):(\d+)\])?", text):
        hi = int(hi)
        lo = int(lo) if lo else hi
        if nhi:
            nhi, nlo = int(nhi), int(nlo)
            assert hi - lo == nhi - nlo, f"{vec}[{hi}:{lo}] against {name}[{nhi}:{nlo}]"
            for i in range(hi - lo + 1):
                m[(vec, lo + i)] = f"{name}{nlo + i}"
        else:
            m[(vec, hi)] = name
    return m


@pytest.fixture(scope="module")
def parts():
    stmts = spice_statements((ROOT / "spice" / "ctrl.spice").read_text())
    wrapper = (ROOT / "rtl" / "sertel_cosim.sv").read_text()
    return stmts, bit_map(wrapper.split("`timescale")[0])


def vectors(stmt):
    return [v.split() for v in re.findall(r"\[([^\]]*)\]", stmt)]


def test_subckt_ports_in_order(parts):
    stmts, _ = parts
    sub = [s for s in stmts if s.lower().startswith(".subckt ctrl ")]
    assert len(sub) == 1
    assert sub[0].split()[2:] == INPUTS + OUTPUTS


def test_subckt_ports_known_answer(parts):
    """The port list the top's XCTRL line is written against (MS6-11 for today's bracket [6, 11])."""
    stmts, _ = parts
    sub = [s for s in stmts if s.lower().startswith(".subckt ctrl ")][0].split()[2:]
    want = ("CLK RST_N EN TRIM M_IN0-4 NC_IN0-12 LOAD EARLY BBPD WIN FINE VREG_EN DLL_RST SE0-8 SO0-7 W0-9 "
            f"MS{M_LO}-{M_HI} DTHB0-1 CODE0-8 CODE_VALID AVG0-12 AVG_VALID M0-4 NC0-12 LOCKED LOCK_FAIL").split()
    full = []
    for w in want:
        m = re.fullmatch(r"([A-Z_]+?)(\d+)-(\d+)", w)
        full += [f"{m.group(1)}{i}" for i in range(int(m.group(2)), int(m.group(3)) + 1)] if m else [w]
    assert sub == full and len(sub) == 27 + 75 + (M_HI - M_LO + 1)


def test_bit_map_complete(parts):
    _, bm = parts
    assert [bm[("din", i)] for i in range(27)] == INPUTS
    assert [bm[("dout", i)] for i in range(NOUT)] == COSIM_OUTPUTS


def test_bridges_and_cosim_agree(parts):
    stmts, bm = parts
    adc = [s for s in stmts if s.lower().startswith("aadc_in")][0]
    dac = [s for s in stmts if s.lower().startswith("adac_out")][0]
    dut = [s for s in stmts if s.lower().startswith("adut")][0]
    a_in, a_dig = vectors(adc)
    d_dig, d_out = vectors(dac)
    c_in, c_out = vectors(dut)
    node_of_port = dict(zip(a_in, a_dig))
    port_of_node = dict(zip(d_dig, d_out))
    assert sorted(a_in) == sorted(INPUTS) and sorted(d_out) == sorted(OUTPUTS)
    assert len(c_in) == 27 and len(c_out) == NOUT and len(set(c_out)) == NOUT
    for i, node in enumerate(c_in):  # first node = din[26]
        assert node == node_of_port[bm[("din", 26 - i)]]
    for i, node in enumerate(c_out):  # first node = dout[NOUT - 1]
        name = bm[("dout", NOUT - 1 - i)]
        if name in OUTPUTS:
            assert port_of_node[node] == name
        else:  # no bridge: a digital node that nothing else in the subcircuit uses
            assert node not in port_of_node and node.startswith("d_")


def test_no_bridge_without_a_reader(parts):
    stmts, _ = parts
    dac = [s for s in stmts if s.lower().startswith("adac_out")][0]
    _, d_out = vectors(dac)
    assert not [p for p in d_out if re.fullmatch(r"(DTH|SEB|SOB|WB|MSB)\d+", p)]
    taps = sorted(int(p[2:]) for p in d_out if re.fullmatch(r"MS\d+", p))
    assert taps == list(range(M_LO, M_HI + 1))
    assert "DTHB0" in d_out and "DTHB1" in d_out


def test_bridge_models(parts):
    stmts, _ = parts
    models = {s.split()[1]: s for s in stmts if s.lower().startswith(".model")}
    assert "in_low={vdd/2}" in models["ctrl_adc"] and "in_high={vdd/2}" in models["ctrl_adc"]
    for key in ("rise_delay=", "fall_delay="):
        assert key in models["ctrl_adc"]
    for key in ("out_low=0", "out_high={vdd}", "t_rise=100p", "t_fall=100p"):
        assert key in models["ctrl_dac"]
    assert 'simulation="$ROOT/build/cosim/sertel_cosim.so"' in models["ctrl_logic"]
    assert "delay=" in models["ctrl_logic"]
