"""The C path must stay an exact copy of the D path's gates after the tap (the design review's R4).

The D path's pi is ten segments: pi_unit4 (XU0-XU6), pi_unit (XU7, XU8) and pi_unit2 (XU9), each pi_unit's devices
at m = its weight. pi_rep in spice/cpath.spice is the D path at k = 0 (every segment on EV), written as the devices
of one cells/pi_unit at m = the sum of the weights (32). These tests read the cells, pi and cpath and require the
same devices (kind, size, terminals up to the renaming of the unit's nets), and require both paths to use the same
shaper and obuf cells with the same estimated wire loads.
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
    """Devices of an xschem leaf schematic: {name: (model, w, l, {terminal: net}, m)}, nets from the lab_pin labels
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
        devices[a["name"]] = (sym, to_m(a["w"]), to_m(a["l"]), nets, int(a.get("m", "1")))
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


def rep_as_unit_set(rep, weight=32):
    """pi_rep's devices as a multiset of (model, w, l, sorted terminal nets), each with m = weight (the D path's
    segments' weights summed)."""
    out = []
    for name, (model, w, l, m, nets) in rep.items():
        if m != weight:
            raise ValueError(f"{name}: m = {m}, not {weight}")
        if model == "cap_cmim":
            out.append((model, round(w, 12), round(l, 12), tuple(sorted(nets))))
        else:
            d, g, s, b = nets
            out.append((model, round(w, 12), round(l, 12), (d, g, s, b)))
    return sorted(out)


def unit_as_rep_set(unit):
    """pi_unit's devices with its nets renamed as pi_rep names them; internal nets become the wildcard '*'."""
    out = []
    for name, (model, w, l, nets, _m) in unit.items():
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


# the controller's segments in W0..W9 order and their cells
SEGMENTS = ["pi_unit4"] * 7 + ["pi_unit", "pi_unit", "pi_unit2"]
WEIGHT = {"pi_unit": 1, "pi_unit2": 2, "pi_unit4": 4}


def pi_segments(text):
    """pi's segment instances XU0..XU9 in order: [(cell, W net, WB net)], each checked to take its W and WB from
    the two kit inverters on its own Wi (R18)."""
    body = re.search(r"^\.subckt pi\b.*?^\.ends", text, re.M | re.S).group(0)
    segs = []
    for i in range(10):
        u = re.search(rf"^XU{i} EV OD (\S+) (\S+) X VDD VSS (\S+)$", body, re.M)
        gb = re.search(rf"^XGB{i} (\S+) W{i} VDD VSS sg13g2_inv_1$", body, re.M)
        gw = re.search(rf"^XGW{i} (\S+) (\S+) VDD VSS sg13g2_inv_1$", body, re.M)
        if not (u and gb and gw) or gw.group(2) != gb.group(1) or (u.group(1), u.group(2)) != (gw.group(1), gb.group(1)):
            raise ValueError(f"segment {i}: instance or select gates not as expected")
        segs.append((u.group(3), u.group(1), u.group(2)))
    if re.search(r"^XU1\d", body, re.M):
        raise ValueError("more than ten segments")
    return segs


def test_segments_are_the_unit_at_their_weight():
    unit = schematic_devices(read("cells/pi_unit.sch"))
    assert all(d[4] == 1 for d in unit.values())
    for cell in ("pi_unit2", "pi_unit4"):
        seg = schematic_devices(read(f"cells/{cell}.sch"))
        assert {n: d[:4] for n, d in seg.items()} == {n: d[:4] for n, d in unit.items()}
        assert all(d[4] == WEIGHT[cell] for d in seg.values())


def test_pi_is_the_controllers_segments():
    assert [s[0] for s in pi_segments(read("spice/pi.spice"))] == SEGMENTS
    assert sum(WEIGHT[c] for c in SEGMENTS) == 32


def test_pi_rep_is_the_segments_at_k0():
    unit = schematic_devices(read("cells/pi_unit.sch"))
    total = sum(WEIGHT[c] for c, _, _ in pi_segments(read("spice/pi.spice")))
    rep = spice_devices(read("spice/cpath.spice"), "cpath", REP)
    assert same(rep_as_unit_set(rep, total), unit_as_rep_set(unit))


def test_a_changed_weight_is_caught():
    text = read("spice/pi.spice")
    bad = re.sub(r"^(XU9 .*) pi_unit2$", r"\1 pi_unit", text, flags=re.M)
    assert [s[0] for s in pi_segments(bad)] != SEGMENTS
    rep = spice_devices(read("spice/cpath.spice"), "cpath", REP)
    with pytest.raises(ValueError):
        rep_as_unit_set(rep, sum(WEIGHT[c] for c, _, _ in pi_segments(bad)))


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
    assert re.search(r"^XOB X LP LP D VDD VSS obuf$", pi, re.M)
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
    # the dither lines pass the same kind of kit buffer in both paths (in pi one holds both lines high)
    assert re.search(r"^XDB LP VDD VDD VSS sg13g2_buf_1$", pi, re.M)
    assert re.search(r"^XDB0 L0 DTHB0 VDD VSS sg13g2_buf_1$", cpath, re.M)
