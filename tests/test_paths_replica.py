"""The C path must stay an exact copy of the D path's gates after the tap (the design review's R4).

pi_rep in spice/cpath.spice is written as the devices of one cells/pi_unit at m = 32; these tests read both and
require the same devices (kind, size, terminals up to the renaming of the unit's nets), and require both paths to
use the same shaper and obuf cells with the same estimated wire loads.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# pi_unit's nets as cpath's pi_rep names them: every unit on the EV side (W = 0, WB = 1), OD parked at VSS
# pi_rep's device names in cpath
REP = r"XR[PNC]\w*"
UNIT_TO_REP = {"EV": "CE", "OD": "VSS", "W": "VSS", "WB": "VDD", "OUT": "X", "VDD": "VDD", "VSS": "VSS"}


def schematic_devices(text):
    """Devices of an xschem leaf schematic: {name: (model, w, l, {terminal: net})}, nets from the lab_pin labels
    placed on the pins (rotation-0 devices, as cells/tg.sch)."""
    labels = {}
    for x, y, net in re.findall(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) \S+ \S+ \{name=\S+ lab=(\S+?)\}", text, re.M):
        labels[(int(x), int(y))] = net
    devices = {}
    for sym, x, y, attrs in re.findall(r"^C \{sg13g2_pr/(\S+)\.sym\} (-?\d+) (-?\d+) 0 0 \{([^}]*)\}", text, re.M):
        x, y = int(x), int(y)
        a = dict(kv.split("=", 1) for kv in attrs.split())
        if sym in ("sg13_lv_nmos", "sg13_lv_pmos"):
            top, bottom = ("d", "s") if sym == "sg13_lv_nmos" else ("s", "d")
            pins = {top: (x + 20, y - 30), "g": (x - 20, y), bottom: (x + 20, y + 30), "b": (x + 20, y)}
        elif sym == "cap_cmim":
            pins = {"c0": (x, y - 30), "c1": (x, y + 30)}
        else:
            continue
        try:
            nets = {t: labels[p] for t, p in pins.items()}
        except KeyError as e:
            raise ValueError(f"{a.get('name')}: no label on pin at {e.args[0]}") from None
        devices[a["name"]] = (sym, to_m(a["w"]), to_m(a["l"]), nets)
    if not devices:
        raise ValueError("no devices found")
    return devices


def to_m(value):
    """A size in metres from '0.6u', '600n' or '2.5e-6'."""
    m = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", value.strip())
    if not m:
        raise ValueError(f"size {value!r}")
    return float(m.group(1)) * {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}[m.group(2)]


def spice_devices(text, subckt, pattern):
    """Kit devices of one subcircuit of a SPICE file whose instance names match the regular expression pattern:
    {name: (model, w, l, m, [nets])}."""
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subcircuit {subckt}")
    found = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if not words or not re.fullmatch(pattern, words[0], re.I):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        a = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = plain[-1]
        found[words[0]] = (model, to_m(a["w"]), to_m(a["l"]), int(a.get("m", "1")), plain[:-1])
    if not found:
        raise ValueError(f"no devices {pattern} in {subckt}")
    return found


def rep_as_unit_set(rep):
    """pi_rep's devices as a multiset of (model, w, l, sorted terminal nets), each with m = 32."""
    out = []
    for name, (model, w, l, m, nets) in rep.items():
        if m != 32:
            raise ValueError(f"{name}: m = {m}, not 32")
        if model == "cap_cmim":
            out.append((model, round(w, 12), round(l, 12), tuple(sorted(nets))))
        else:
            d, g, s, b = nets
            out.append((model, round(w, 12), round(l, 12), (d, g, s, b)))
    return sorted(out)


def unit_as_rep_set(unit):
    """pi_unit's devices with its nets renamed as pi_rep names them; internal nets become the wildcard '*'."""
    out = []
    for name, (model, w, l, nets) in unit.items():
        ren = {t: UNIT_TO_REP.get(n, "*") for t, n in nets.items()}
        if model == "cap_cmim":
            out.append((model, round(w, 12), round(l, 12), tuple(sorted((ren["c0"], ren["c1"])))))
        else:
            out.append((model, round(w, 12), round(l, 12), (ren["d"], ren["g"], ren["s"], ren["b"])))
    return sorted(out)


def same(rep_set, unit_set):
    """Equal up to pi_rep's own names for the unit's internal nets."""
    if len(rep_set) != len(unit_set):
        return False
    for r, u in zip(rep_set, unit_set):
        if r[:3] != u[:3]:
            return False
        if any(un != "*" and un != rn for rn, un in zip(r[3], u[3])):
            return False
    return True


def read(rel):
    return (ROOT / rel).read_text()


def test_pi_rep_is_the_unit_at_m32():
    unit = schematic_devices(read("cells/pi_unit.sch"))
    rep = spice_devices(read("spice/cpath.spice"), "cpath", REP)
    assert same(rep_as_unit_set(rep), unit_as_rep_set(unit))


def test_a_changed_size_is_caught():
    unit = schematic_devices(read("cells/pi_unit.sch"))
    text = read("spice/cpath.spice")
    line = re.search(r"^XRPEW .*$", text, re.M).group(0)
    w = re.search(r"w=(\S+)", line).group(1)
    bad = text.replace(line, line.replace(f"w={w}", "w=9u"))
    assert not same(rep_as_unit_set(spice_devices(bad, "cpath", REP)), unit_as_rep_set(unit))


def test_a_swapped_terminal_is_caught():
    unit = schematic_devices(read("cells/pi_unit.sch"))
    text = read("spice/cpath.spice")
    line = re.search(r"^XRNEW .*$", text, re.M).group(0)
    w = line.split()
    w[2] = "VSS"  # gate of the EV-side NMOS enable parked off
    bad = text.replace(line, " ".join(w))
    assert not same(rep_as_unit_set(spice_devices(bad, "cpath", REP)), unit_as_rep_set(unit))


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        schematic_devices("v {xschem}\n")
    with pytest.raises(ValueError):
        spice_devices(".subckt cpath A B\n.ends\n", "cpath", REP)
    with pytest.raises(ValueError):
        to_m("wide")
    with pytest.raises(ValueError):
        spice_devices(read("spice/cpath.spice"), "nosuch", "XR")


def test_unit_label_missing_fails():
    text = read("cells/pi_unit.sch")
    first = re.search(r"^C \{lab_pin\.sym\}.*$", text, re.M).group(0)
    with pytest.raises(ValueError):
        schematic_devices(text.replace(first + "\n", ""))


def test_same_shaper_obuf_and_wire_loads():
    tapmux, pi, cpath = read("spice/tapmux.spice"), read("spice/pi.spice"), read("spice/cpath.spice")
    assert re.search(r"^XSE NE VCTRL VPB EV VDD VSS shaper$", tapmux, re.M)
    assert re.search(r"^XSH NM VCTRL VPB CE VDD VSS shaper$", cpath, re.M)
    assert re.search(r"^XOB X L0 L1 D VDD VSS obuf$", pi, re.M)
    assert re.search(r"^XOB X L0 L1 C VDD VSS obuf$", cpath, re.M)

    def wire(text, net):
        m = re.search(rf"^XW\w* {net} VSS cparasitic c=(\S+)$", text, re.M)
        assert m, f"no wire load on {net}"
        return m.group(1)
    assert wire(tapmux, "TAP0") == wire(cpath, "COUT")
    assert wire(tapmux, "NE") == wire(cpath, "NM")
    assert wire(pi, "EV") == wire(cpath, "CE")
    assert wire(pi, "X") == wire(cpath, "X")
    assert wire(pi, "D") == wire(cpath, "C")
    # the dither lines pass the same kit buffers in both paths
    assert re.search(r"^XDB0 L0 VDD VDD VSS sg13g2_buf_1$", pi, re.M)
    assert re.search(r"^XDB0 L0 DTHB0 VDD VSS sg13g2_buf_1$", cpath, re.M)
