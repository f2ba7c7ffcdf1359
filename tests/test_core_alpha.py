"""Tests of model/fit_alpha.py: the committed alpha and the corner spread."""
import importlib.util
import json
import os

import pytest

_HERE = os.path.dirname(os.path.abspath(__file__))
_spec = importlib.util.spec_from_file_location("fit_alpha", os.path.join(_HERE, "..", "model", "fit_alpha.py"))
fa = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fa)


def result_file(tmp_path, corner, delays_ns, tap=6, name=None):
    p = tmp_path / (name or f"{corner}.txt")
    p.write_text(f"core {corner}: tap2_30_ns=2.5, tap={tap}, delay_m20_ns={delays_ns[0]}, delay_30_ns={delays_ns[1]}, "
                 f"delay_85_ns={delays_ns[2]}, alpha=0.5, resolution_c_per_lsb=1.8\nNot a sign-off.\n")
    return str(p)


def law(alpha, g=1e-3):
    return [g * (t + 273.15) ** alpha for t in (-20.0, 30.0, 85.0)]


def test_fit_known_answer(tmp_path):
    corner, tap, d = fa.read_result(result_file(tmp_path, "tt", law(0.62)))
    assert (corner, tap) == ("tt", 6)
    assert fa.fit(d) == pytest.approx(0.62, abs=1e-6)
    # a delay falling with temperature gives a negative exponent, not its magnitude
    _, _, d2 = fa.read_result(result_file(tmp_path, "tt", law(-0.3), name="neg.txt"))
    assert fa.fit(d2) == pytest.approx(-0.3, abs=1e-6)


def test_spread_both_orders():
    assert fa.spread([0.60, 0.55, 0.58]) == pytest.approx(100 * 0.05 / 1.15)
    assert fa.spread([0.55, 0.60]) == fa.spread([0.60, 0.55])


def test_write_json(tmp_path):
    src = result_file(tmp_path, "tt", law(0.58), tap=8)
    paths = tmp_path / "p.txt"
    paths.write_text("".join(f"paths tt temp={t}: offset_ps=0\n" for t in (-20, 30, 85)))
    out = tmp_path / "alpha.json"
    assert fa.main(["--write", str(out), src, str(paths)]) == 0
    doc = json.loads(out.read_text())
    assert doc["alpha"] == pytest.approx(0.58, abs=1e-5)
    assert "generated_by" in doc and "fit_alpha.py" in doc["generated_by"]


def test_refuses_other_corner_and_garbled(tmp_path):
    with pytest.raises(SystemExit):
        fa.main(["--write", str(tmp_path / "a.json"), result_file(tmp_path, "ss", law(0.58)), "unused"])
    bad = tmp_path / "bad.txt"
    bad.write_text("core tt: the command of bench core exited with 1: RuntimeError: ngspice failed\n")
    with pytest.raises(ValueError):
        fa.read_result(str(bad))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        fa.read_result(str(empty))
    with pytest.raises(ValueError):
        fa.fit({30.0: 5e-9})


# ---- the anchored fit on codes (the committed constant)

def bent(a_cold, a_hot, n_c=280.0):
    """Codes whose log-log slope is a_cold from -20 to 30 C and a_hot from 30 to 85 C."""
    k = lambda t: t + 273.15
    return {-20.0: n_c * (k(-20) / k(30)) ** a_cold, 30.0: n_c, 85.0: n_c * (k(85) / k(30)) ** a_hot}


def test_anchored_known_answer():
    # a pure law: its exponent, and no error left
    law_codes = {t: 1e3 * (t + 273.15) ** 0.85 for t in (-20.0, 30.0, 85.0)}
    a = fa.fit_anchored(law_codes)
    assert a == pytest.approx(0.85, abs=1e-5)
    assert fa.temperature_error(a, law_codes) < 1e-3


def test_anchored_balances_both_bends():
    # the slope rising with T (the sensing path's bend) and falling with T: either order of the two ends, the fit
    # lands between the two slopes with equal errors at -20 and 85 C, and beats the least-squares fit on the worst
    for lo, hi in ((0.81, 0.87), (0.87, 0.81)):
        n = bent(lo, hi)
        a = fa.fit_anchored(n)
        assert min(lo, hi) < a < max(lo, hi)
        t_c = 303.15
        e_cold = t_c * (n[-20.0] / n[30.0]) ** (1 / a) - 253.15
        e_hot = t_c * (n[85.0] / n[30.0]) ** (1 / a) - 358.15
        assert abs(e_cold) == pytest.approx(abs(e_hot), abs=0.01)
        assert fa.temperature_error(a, n) == pytest.approx(max(abs(e_cold), abs(e_hot)), abs=1e-6)
        assert fa.temperature_error(a, n) <= fa.temperature_error(fa.fit({t: v * 1e-12 for t, v in n.items()}), n)
    # a 0.06 bend leaves about 2 C at 85 C: the figure is the bend's, not a factor of 2 off
    assert 1.5 < fa.temperature_error(fa.fit_anchored(bent(0.81, 0.87)), bent(0.81, 0.87)) < 2.6


def test_codes_add_the_offset():
    d = {-20.0: 4.7e-9, 30.0: 5.45e-9, 85.0: 6.3e-9}
    o = {-20.0: 19.53125e-12, 30.0: 0.0, 85.0: -19.53125e-12}
    n = fa.codes(d, o)
    assert n[-20.0] == pytest.approx(4.7e-9 / fa.LSB + 1.0)
    assert n[85.0] == pytest.approx(6.3e-9 / fa.LSB - 1.0)
    with pytest.raises(ValueError):
        fa.codes(d, {30.0: 0.0, 85.0: 0.0})


def paths_file(tmp_path, lines, name="paths.txt"):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return str(p)


def test_read_paths_and_its_failures(tmp_path):
    good = [f"paths tt temp={t}: offset_lsb=0.8, offset_ps={o}, core_ns=5.4" for t, o in ((-20, 16.6), (30, 14.8), (85, 16.7))]
    off = fa.read_paths(paths_file(tmp_path, good))
    assert off[30.0] == pytest.approx(14.8e-12) and off[-20.0] == pytest.approx(16.6e-12)
    with pytest.raises(ValueError):          # one temperature missing
        fa.read_paths(paths_file(tmp_path, good[:2], "two.txt"))
    with pytest.raises(ValueError):          # a run that printed no offset
        fa.read_paths(paths_file(tmp_path, good[:2] + ["paths tt temp=85: the command exited with 1"], "bad.txt"))
    with pytest.raises(ValueError):          # nothing at all
        fa.read_paths(paths_file(tmp_path, [""], "empty.txt"))
    with pytest.raises(ValueError):          # fewer than two points, or no trim point
        fa.fit_anchored({30.0: 280.0})
    with pytest.raises(ValueError):
        fa.fit_anchored({-20.0: 240.0, 85.0: 320.0})


def test_write_json_on_codes(tmp_path):
    src = result_file(tmp_path, "tt", law(0.84), tap=8)
    paths = paths_file(tmp_path, [f"paths tt temp={t}: offset_ps=0.0" for t in (-20, 30, 85)])
    out = tmp_path / "alpha.json"
    assert fa.main(["--write", str(out), src, paths]) == 0
    doc = json.loads(out.read_text())
    assert doc["alpha"] == pytest.approx(0.84, abs=1e-4) and doc["tap"] == 8
    with pytest.raises(SystemExit):          # the paths bench's tap is not the trimmed one
        fa.main(["--write", str(out), result_file(tmp_path, "tt", law(0.84), tap=9, name="t9.txt"), paths])
