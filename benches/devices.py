"""Count the devices of a SPICE netlist below a subcircuit, by kind, expanding the hierarchy and the m factors.

Usage: python3 benches/devices.py TOP FILE [FILE ...]\nPrints `mos = N` (devices, m expanded) and `mos_instances = N` (what ngspice evaluates), likewise cap, res, wire.
Kit MOS (sg13_lv_nmos/pmos), cap_cmim and kit resistors count as devices, cparasitic as estimated wire loads;
XSPICE instances (A lines) are logic.
"""
import re
import sys
from collections import Counter

KINDS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos",
         "cap_cmim": "cap", "cap_rfcmim": "cap", "rppd": "res", "rsil": "res", "rhigh": "res",
         "cparasitic": "wire"}


def read(paths):
    subckts, current = {}, None
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                m = next((float(w.split("=")[1]) for w in words if w.lower().startswith("m=")), 1.0)
                subckts[current].append((plain[-1].lower(), m))
    return subckts


def count(subckts, name, memo=None):
    """Devices by kind ('mos', ...), and instances that the simulator evaluates ('mos_instances', ...): a device
    written with m = 32 is 32 devices of layout but one evaluation."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in subckts:
        raise SystemExit(f"no subcircuit {name}")
    total = Counter()
    for model, m in subckts[name]:
        if model in KINDS:
            total[KINDS[model]] += m
            total[KINDS[model] + "_instances"] += 1
        else:
            for kind, n in count(subckts, model, memo).items():
                total[kind] += n * (m if not kind.endswith("_instances") else 1)
    memo[name] = total
    return total


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    subckts = read(argv[2:])
    top = argv[1].lower()
    for model, _ in subckts.get(top, []):
        if model not in KINDS and model in subckts:
            print(f"# {model}: " + ", ".join(f"{k} {int(v)}" for k, v in sorted(count(subckts, model).items())))
    for kind, n in sorted(count(subckts, top).items()):
        print(f"{kind} = {int(n)}")


if __name__ == "__main__":
    main(sys.argv)
