"""The pi bench steps the interpolator's ten segment selects through the controller's map (R6, R25).

For c units on the OD side (c = k at n = 0): a = min(c >> 2, 7), b = c - 4a; W[i] = (i < a) for i = 0..6, and of
W7-W9: none for b = 0, W7 for 1, W7 W8 for 2, W7 W9 for 3, all three for 4 (c = 32 only). The test reads the
bench's PWL sources and requires that map at each of the 33 steps, one unit of weight more at each step.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WEIGHTS = [4] * 7 + [1, 1, 2]


def controller_map(c):
    a = min(c >> 2, 7)
    b = c - 4 * a
    return [int(i < a) for i in range(7)] + [int(b >= 1), int(b in (2, 4)), int(b in (3, 4))]


def bench_states(text):
    """{i: [level of Wi at step k for k = 0..32]} from the deck's vw sources: each point is a time
    {T + 10n*(j0 + K)} and a level 0 or {vdd}; a point at T = 6.1n ends a change that step K + 1 carries."""
    text = text.replace("\n+", " ")
    states = {}
    for i, body in re.findall(r"^vw(\d+) w\d+s 0 pwl\((.*)\)$", text, re.M):
        pts = re.findall(r"(\{[^}]*\}|\S+) (0|\{vdd\})", body)
        level, change = 0, {}
        for when, value in pts:
            m = re.fullmatch(r"\{6\.1n \+ 10n\*\(j0 \+ (\d+)\)\}", when)
            if m:
                change[int(m.group(1)) + 1] = int(value != "0")
            elif not re.fullmatch(r"0|\{6n \+ 10n\*\(j0 \+ \d+\)\}", when):
                raise ValueError(f"vw{i}: time {when}")
        row = []
        for k in range(33):
            level = change.get(k, level)
            row.append(level)
        states[int(i)] = row
    return states


def test_bench_follows_the_controllers_map():
    states = bench_states((ROOT / "benches/pi.sp").read_text())
    assert sorted(states) == list(range(10))
    for k in range(33):
        assert [states[i][k] for i in range(10)] == controller_map(k), f"step {k}"


def test_the_map_adds_one_unit_a_step():
    for c in range(33):
        assert sum(w * s for w, s in zip(WEIGHTS, controller_map(c))) == c


def test_a_wrong_step_is_caught():
    text = (ROOT / "benches/pi.sp").read_text()
    bad = text.replace("{6.1n + 10n*(j0 + 3)} {vdd})", "{6.1n + 10n*(j0 + 4)} {vdd})", 1)
    states = bench_states(bad)
    assert any([states[i][k] for i in range(10)] != controller_map(k) for k in range(33))
