import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import npc_enclosure  # noqa: E402
from npc_enclosure import RuleError  # noqa: E402

CORE = ROOT / "build/gds/tdt_core.gds"


def write(path, shapes):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def pad(tmp_path, left, right, name="pad.gds"):
    """A poly pad with one 0.17 um licon at 0..0.17, npc reaching `left` and `right` beyond it in x and
    0.15 in y."""
    return write(tmp_path / name, [
        (npc_enclosure.POLY, -0.2, -0.1, 0.37, 0.27),
        (npc_enclosure.LICON, 0.0, 0.0, 0.17, 0.17),
        (npc_enclosure.NPC, -left, -0.15, 0.17 + right, 0.32),
    ])


def test_enclosure_at_the_limit_passes(tmp_path):
    assert npc_enclosure.violations(pad(tmp_path, 0.1, 0.1)) == []
    assert npc_enclosure.violations(pad(tmp_path, 0.2, 0.12)) == []


def test_short_enclosure_known_answer(tmp_path):
    found = npc_enclosure.violations(pad(tmp_path, 0.065, 0.1))
    assert len(found) == 1
    x, y, enclosure = found[0]
    assert enclosure == pytest.approx(0.065, abs=1e-6)
    assert x == pytest.approx(-0.0325, abs=1e-3)
    assert y == pytest.approx(0.085, abs=1e-3)


def test_half_the_limit_fails_on_either_side(tmp_path):
    left = npc_enclosure.violations(pad(tmp_path, 0.05, 0.1, "left.gds"))
    right = npc_enclosure.violations(pad(tmp_path, 0.1, 0.05, "right.gds"))
    assert [round(item[2], 3) for item in left] == [0.05]
    assert [round(item[2], 3) for item in right] == [0.05]
    assert left[0][0] < 0.085 < right[0][0]


def test_licon_without_npc_is_counted(tmp_path):
    path = write(tmp_path / "bare.gds", [
        (npc_enclosure.POLY, -0.2, -0.1, 0.37, 0.27),
        (npc_enclosure.LICON, 0.0, 0.0, 0.17, 0.17),
    ])
    assert npc_enclosure.violations(path) == [(pytest.approx(0.085), pytest.approx(0.085), None)]


def test_licon_on_diffusion_is_not_judged(tmp_path):
    path = write(tmp_path / "diff.gds", [
        (npc_enclosure.POLY, -0.2, -0.1, 0.37, 0.27),
        (npc_enclosure.LICON, 0.0, 0.0, 0.17, 0.17),
        (npc_enclosure.NPC, -0.1, -0.15, 0.27, 0.32),
        (npc_enclosure.LICON, 2.0, 0.0, 2.17, 0.17),
    ])
    assert npc_enclosure.violations(path) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuleError):
        npc_enclosure.violations(str(tmp_path / "none.gds"))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuleError):
        npc_enclosure.violations(str(path))


def test_layout_without_poly_licon_fails(tmp_path):
    path = write(tmp_path / "empty.gds", [(npc_enclosure.POLY, 0, 0, 1, 1)])
    with pytest.raises(RuleError):
        npc_enclosure.violations(path)


def test_command_exit_codes(tmp_path):
    script = [sys.executable, str(ROOT / "layout/npc_enclosure.py")]
    good = subprocess.run(script + [pad(tmp_path, 0.1, 0.1, "good.gds")], capture_output=True, text=True)
    bad = subprocess.run(script + [pad(tmp_path, 0.065, 0.1, "bad.gds")], capture_output=True, text=True)
    missing = subprocess.run(script + [str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert good.returncode == 0 and "0 violations" in good.stdout
    assert bad.returncode == 1 and "1 violations" in bad.stdout and "0.065 um" in bad.stdout
    assert missing.returncode == 1 and "no layout" in missing.stderr


def test_drawn_core_meets_licon_15():
    assert CORE.is_file(), f"{CORE} is not built: run make gds"
    assert npc_enclosure.violations(str(CORE)) == []
