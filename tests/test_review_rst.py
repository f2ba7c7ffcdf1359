import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import review_rst  # noqa: E402

TABLE = """## Findings

| finding | severity | fix in the design | shown by | state |
|---|---|---|---|---|
| R1 a case | fatal | a fix with `make x` | a bench | shown |
"""


def test_committed_rst_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "review_rst.py"), "--check"])
    assert result.returncode == 0


def test_rst_names_every_finding():
    text = (ROOT / "doc" / "design_review.rst").read_text()
    for n in range(1, 26):
        assert f"* - R{n} " in text


def test_known_row():
    text = review_rst.render(TABLE)
    assert "   * - R1 a case\n     - fatal\n     - a fix with ``make x``\n     - a bench\n     - shown" in text


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        review_rst.render(TABLE.replace(" | shown |", " |"))


def test_unknown_severity_fails():
    with pytest.raises(ValueError):
        review_rst.render(TABLE.replace("| fatal |", "| bad |"))


def test_no_table_fails():
    with pytest.raises(ValueError):
        review_rst.render("# nothing here\n")
