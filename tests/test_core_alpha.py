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
    src = result_file(tmp_path, "tt", law(0.58))
    out = tmp_path / "alpha.json"
    assert fa.main(["--write", str(out), src]) == 0
    doc = json.loads(out.read_text())
    assert doc["alpha"] == pytest.approx(0.58, abs=1e-5)
    assert "generated_by" in doc and "fit_alpha.py" in doc["generated_by"]


def test_refuses_other_corner_and_garbled(tmp_path):
    with pytest.raises(SystemExit):
        fa.main(["--write", str(tmp_path / "a.json"), result_file(tmp_path, "ss", law(0.58))])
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
