#!/usr/bin/env python3
"""pi_quick: a short design bench for the interpolator alone (not a signoff figure; benches/pi.sp is).

Two ideal tap edges 1/16 of the period apart (TAP0, TAP1; 10 ns period, 60 ps edges through a kit inverter as the
DLL's tap buffer) pass one on transmission gate on a node of nine (as one tapmux leaf) and a shaper each, biased
from a fixed VCTRL through a copy of the DLL's bias mirror; the real pi (spice/pi.spice and the cells) turns EV
and OD into D, loaded by a kit NAND and delay gate as bbpd_m. The 33 steps are run one cycle each, the selects
changed by the controller's map 3.3 ns after the TAP0 edge of the step before (as benches/pi.sp). Prints per-step delays (ps), INL and
DNL against the end-point line (LSB = tap spacing / 32), span, EV's fall time, and pi power.

usage: pi_quick.py NAME [--seed N] [--vctrl V] [--tap PS] [--pi FILE] [--shaper FILE] [-D name=value ...]
  --seed N  one mismatch draw (kit *_mismatch sections, .option seed=N); without it, typical models.
  --pi, --shaper  other netlists of the two blocks (scratch sizes); default spice/pi.spice and the built shaper.
  -D        .param lines passed to the deck (for sizing parameters read by scratch copies of the cells).
Also writes steps.txt (k, delay ps, INL, DNL) and ramps.txt (k, EV's and OD's mid-points after TAP0, ps).
"""
import argparse, os, re, subprocess, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MOD = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"


def weights(k):
    """The controller's map: step k (units on OD) to W0..W9."""
    a = min(k // 4, 7)
    b = k - 4 * a
    w = [1 if i < a else 0 for i in range(7)]
    small = {0: (0, 0, 0), 1: (1, 0, 0), 2: (1, 1, 0), 3: (1, 0, 1), 4: (1, 1, 1)}[b]
    return w + list(small)


def deck(a):
    T, tap, j0, n = 10e-9, a.tap * 1e-12, 2, 33
    mm = "_mismatch" if a.seed else ""
    L = [f"* pi_quick {a.name}",
         f".lib {MOD}/cornerMOSlv.lib mos_tt{mm}", f".lib {MOD}/cornerCAP.lib cap_typ{mm}",
         f".lib {MOD}/cornerRES.lib res_typ{mm}",
         f".option seed={a.seed or 1} method=gear reltol=1e-4", ".temp 30", ".param vdd=1.2",
         f".include {PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    L += [f".include {ROOT}/build/xschem/tg.spice", f".include {a.shaper}",
          f".include {a.pi}"]
    L += [f".param {d}" for d in a.D]
    L += ["vdd vdd 0 1.2", "vpi vpi 0 1.2", f"vct vctrl 0 {a.vctrl}",
          "xmbn vpb vctrl 0 0 sg13_lv_nmos w=2u l=3u", "xmbp vpb vpb vdd vdd sg13_lv_pmos w=1.5u l=0.5u"]
    for name, d in (("t0", 0.0), ("t1", tap)):
        L += [f"v{name} {name}s 0 pulse(1.2 0 {2e-9 + d} 60p 60p {T/2 - 60e-12} {T})",
              f"x{name} {name} {name}s vdd 0 sg13g2_inv_2",
              f"xw{name} {name} 0 cparasitic c=3f"]
    # one leaf each: the on gate and eight off gates on the node, 5 fF of wire; then the shaper
    for side, t in (("e", "t0"), ("o", "t1")):
        L += [f"xg{side} {t} n{side} vdd 0 vdd 0 tg"]
        L += [f"xg{side}{i} 0 n{side} 0 vdd vdd 0 tg" for i in range(8)]
        L += [f"xwn{side} n{side} 0 cparasitic c=5f",
              f"xsh{side} n{side} vctrl vpb {'ev' if side == 'e' else 'od'} vdd 0 shaper"]
    # selects: step k in cycle j0 + k; each change 3.3 ns after the TAP0 edge that closes step k - 1 (as benches/pi.sp:
    # X high and settled, before TAP0 falls)
    for i in range(10):
        pts = [(0.0, weights(0)[i])]
        for k in range(1, n):
            tc = 2e-9 + T * (j0 + k - 1) + 3.3e-9
            v0, v1 = weights(k - 1)[i], weights(k)[i]
            if v0 != v1:
                pts += [(tc, v0), (tc + 100e-12, v1)]
        pwl = " ".join(f"{t:.4e} {1.2 * v}" for t, v in pts)
        L += [f"vw{i} w{i}s 0 pwl({pwl})", f"rw{i} w{i}s w{i} 100"]
    L += ["xpi ev od " + " ".join(f"w{i}" for i in range(10)) + " d vpi 0 pi",
          "xnd nd d nc vdd 0 sg13g2_nand2_1", "xnc nc 0 nd vdd 0 sg13g2_nand2_1",
          "xdd dd d vdd 0 sg13g2_dlygate4sd3_1", "xwd d 0 cparasitic c=5f"]
    tstop = 2e-9 + T * (j0 + n) + 1e-9
    L += [".save v(t0) v(t1) v(ev) v(od) v(d) i(vpi)", f".tran 20p {tstop:.4e}", ".control", "run",
          "let vh = 0.6", "let tk = vector(33)", "let k = 0", "while k < 33",
          f"  let tw = {2e-9 + T * j0:.4e} + {T:.4e}*k - 1n",
          "  meas tran sa when v(t0)=vh rise=1 td=tw", "  meas tran sd when v(d)=vh rise=1 td=sa",
          "  let tk[k] = sd - sa", "  let dps = (sd - sa)*1e12", "  echo \"step $&k $&dps\"",
          "  meas tran se when v(ev)=vh fall=1 td=sa", "  meas tran so when v(od)=vh fall=1 td=sa",
          "  let eps = (se - sa)*1e12", "  let ops = (so - sa)*1e12", "  echo \"ramps $&k $&eps $&ops\"", "  let k = k + 1", "end",
          f"let tr = {2e-9 + T * (j0 + 16) - 1e-9:.4e}",
          "meas tran evf trig v(ev) val=1.08 fall=1 td=tr targ v(ev) val=0.12 fall=1 td=tr",
          "meas tran s0 when v(t0)=vh rise=1 td=tr", "meas tran s1 when v(t1)=vh rise=1 td=tr",
          f"meas tran ipi avg i(vpi) from={2e-9 + T * j0:.4e} to={2e-9 + T * (j0 + n):.4e}",
          "let tapp = (s1 - s0)*1e12", "let pi_uw = -ipi*1.2e6", "let evf_ns = evf*1e9",
          "echo \"tap_ps = $&tapp\"", "echo \"ramp_ns = $&evf_ns\"", "echo \"pi_uw = $&pi_uw\"",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def main():
    p = argparse.ArgumentParser()
    p.add_argument("name")
    p.add_argument("--seed", type=int, default=0)
    p.add_argument("--vctrl", type=float, default=0.53)
    p.add_argument("--tap", type=float, default=625.0)
    p.add_argument("--pi", default=str(ROOT / "spice/pi.spice"))
    p.add_argument("--shaper", default=str(ROOT / "build/xschem/shaper.spice"))
    p.add_argument("-D", action="append", default=[])
    a = p.parse_args()
    out = ROOT / "build/quick" / a.name
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(deck(a))
    init = ROOT / "build/quick/.spiceinit"
    if not init.exists():
        osdi = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/osdi"
        init.write_text("set num_threads=1\n" + "".join(f"osdi {osdi}/{m}.osdi\n" for m in ("psp103", "psp103_nqs", "r3_cmc")))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build/quick"), PDK="ihp-sg13g2", PDK_ROOT=PDK)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    (out / "run.log").write_text(r.stdout + r.stderr)
    txt = r.stdout
    d = [float(x) for x in re.findall(r"^step \d+ ([-\d.e+]+)", txt, re.M)]
    fig = dict(re.findall(r"^(\w+) = ([-\d.e+]+)", txt, re.M))
    if len(d) != 33:
        print(f"{a.name}: run failed ({len(d)} steps), see {out}/run.log"); sys.exit(1)
    lsb = a.tap / 32
    span = d[32] - d[0]
    inl = [(d[k] - d[0] - k * span / 32) / lsb for k in range(33)]
    dnl = [(d[k + 1] - d[k] - span / 32) / lsb for k in range(32)]
    mono = all(d[k + 1] > d[k] for k in range(32))
    rp = re.findall(r"^ramps \d+ ([-\d.e+]+) ([-\d.e+]+)", txt, re.M)
    if rp:
        (out / "ramps.txt").write_text("".join(f"{k} {e} {o}\n" for k, (e, o) in enumerate(rp)))
    (out / "steps.txt").write_text("\n".join(f"{k} {d[k]:.3f} {inl[k]:+.3f} {dnl[k] if k < 32 else 0:+.3f}" for k in range(33)) + "\n")
    print(f"{a.name}: inl {max(map(abs, inl)):.3f} dnl {max(map(abs, dnl)):.3f} mono {int(mono)} span {span:.1f} "
          f"ramp {fig.get('ramp_ns')} tap {fig.get('tap_ps')} pi_uw {fig.get('pi_uw')}")
    print("  dnl by step:", " ".join(f"{x:+.2f}" for x in dnl))


if __name__ == "__main__":
    main()
