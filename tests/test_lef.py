"""LEF writer: a drawn test cell is written, read back by KLayout's LEF reader with the kit tech LEF, and
compared pin by pin with the GDS; planted faults (a pin missing, a rectangle moved) must be caught."""
import re
import sys
from pathlib import Path

import pytest

from whittle.views import lef

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import lef_testcell  # noqa: E402


@pytest.fixture()
def cell(tmp_path):
    gds = lef_testcell.draw(tmp_path / "leftest.gds")
    out = lef.write_lef(gds, "LEFTEST", None, tmp_path / "leftest.lef")
    return gds, out


def test_lef_reads_back_equal_to_gds(cell):
    gds, out = cell
    assert lef.compare_pins(gds, "LEFTEST", out) == []
    text = out.read_text()
    assert "SIZE 20.000 BY 15.000" in text
    outline, pins, obs = lef.read_back_pins(out)
    assert (outline.width(), outline.height()) == (20000, 15000)
    assert (outline.left, outline.bottom) == (0, 0)
    # subcell label G stays out; VSS comes from drawn Metal2 under a label-only pin
    assert set(pins) == {"VDD", "VSS", "INP", "INN", "OUT"}
    assert set(pins["VSS"]) == {"Metal2"} and set(pins["OUT"]) == {"Metal3"}
    assert pins["INP"]["Metal1"].area() == 3000 * 1000 + 1000 * 3000   # the L, both legs
    # OBS = drawn metal minus pins: the M1 wire, the subcell M1 square and the M3 stub
    assert obs["Metal1"].area() == 8000 * 1000 + 1000 * 1000
    assert obs["Metal3"].area() == 2000 * 1000
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER", text)
    assert re.search(r"PIN VSS\s+DIRECTION INOUT ;\s+USE GROUND", text)
    assert re.search(r"PIN OUT\s+DIRECTION OUTPUT", text)
    assert re.search(r"PIN INN\s+DIRECTION INPUT", text)


def test_missing_pin_is_caught(cell):
    gds, out = cell
    text = out.read_text()
    cut = re.sub(r"  PIN INN\n.*?  END INN\n", "", text, flags=re.S)
    assert cut != text
    out.write_text(cut)
    diffs = lef.compare_pins(gds, "LEFTEST", out)
    assert any("INN" in d and "missing" in d for d in diffs), diffs


def test_moved_rect_is_caught(cell):
    gds, out = cell
    text = out.read_text()
    moved = text.replace("RECT 16.000 6.000 19.000 9.000", "RECT 16.100 6.000 19.100 9.000")
    assert moved != text
    out.write_text(moved)
    diffs = lef.compare_pins(gds, "LEFTEST", out)
    assert any(d.startswith("pin OUT on Metal3") for d in diffs), diffs


def test_unknown_pin_name_rejected():
    with pytest.raises(lef.LefError):
        lef.pin_direction("FOO")
    assert lef.pin_direction("SEL2") == ("INPUT", "SIGNAL")
    assert lef.pin_direction("PAD") == ("INOUT", "SIGNAL")


def test_run_without_gds_fails_clearly(tmp_path, capsys):
    assert lef.run(None, tmp_path) != 0
    assert "no block GDS" in capsys.readouterr().err


def test_run_writes_block_lef(tmp_path):
    lef_testcell.draw(tmp_path / "amp.gds")
    assert lef.run(None, tmp_path) == 0
    assert (tmp_path / "amp.lef").read_text().startswith("VERSION 5.8")


@pytest.mark.parametrize("block", ["esd", "mux"])
def test_real_block_lef_reads_back(block, tmp_path):
    """The project's own block layout (whittle.blocks) through `make lef`'s path: every pin reads back."""
    from whittle.blocks.build import draw_block
    from whittle.spec import load_variant
    v = load_variant(Path(__file__).resolve().parent.parent / "variants/lowcap_mux4.yaml")
    gds = draw_block(block, v, tmp_path)
    out = lef.write_lef(gds, block, None, tmp_path / f"{block}.lef")
    assert lef.compare_pins(gds, block, out) == []
    _, pins, _ = lef.read_back_pins(out)
    expected = {"esd": {"PAD", "CORE", "VDD", "VSS"},
                "mux": {f"IN{i}" for i in range(v.mux_inputs)} | {f"SEL{b}" for b in range(v.sel_bits)}
                | {"OUT", "VDD", "VSS"}}[block]
    assert set(pins) == expected
