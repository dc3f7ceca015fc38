"""Datasheet plotters: each draws a non-empty PNG from a (trimmed) bench output folder, and says
'missing' without drawing when its data is absent."""
import shutil
from pathlib import Path

import pytest

from whittle.spec import load_variant
from whittle.views import plots

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "plots" / "outdir"


@pytest.fixture()
def variant():
    return load_variant(ROOT / "variants" / "lowcap_mux4.yaml")


@pytest.fixture()
def outdir(tmp_path):
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    # an "extracted" view beside the schematic one, as the pex step leaves it
    shutil.copytree(d / "amp_bench", d / "amp_bench_extracted")
    shutil.copytree(d / "channel_bench", d / "channel_bench_extracted")
    shutil.copytree(d / "mux_bench" / "schematic", d / "mux_bench" / "extracted")
    shutil.copytree(d / "esd_bench" / "schematic", d / "esd_bench" / "extracted")
    return d


def test_registry_has_the_figures():
    names = {fn.__name__ for fn in plots.PLOTTERS}
    assert {"amp_loopgain_typ", "amp_pm_ugb_vs_cl", "amp_settling", "channel_settling", "mux_ron",
            "esd_clamp", "amp_bode", "amp_offset_mc", "amp_rejection_noise"} <= names


@pytest.mark.parametrize("fn", plots.PLOTTERS, ids=lambda f: f.__name__)
def test_each_plotter_writes_png(fn, variant, outdir, tmp_path):
    figdir = tmp_path / "fig"
    msg = fn(variant, outdir, figdir)
    assert isinstance(msg, str) and "\n" not in msg
    assert "missing" not in msg, msg
    p = figdir / f"{fn.__name__}.png"
    assert p.exists() and p.stat().st_size > 1000, msg
    assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "extracted" in msg or fn.__name__ in ("amp_settling", "amp_offset_mc") or "curves" in msg


@pytest.mark.parametrize("fn", plots.PLOTTERS, ids=lambda f: f.__name__)
def test_missing_data_says_so(fn, variant, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    figdir = tmp_path / "fig"
    msg = fn(variant, empty, figdir)
    assert "missing" in msg
    assert not list(figdir.glob("*.png")) if figdir.exists() else True


def test_make_all_on_schematic_only(variant, tmp_path):
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    (d / "amp_bench" / "pm_over_cl.csv").unlink()   # PM rows then come from the raw loop-gain results
    msgs = plots.make_all(variant, d, tmp_path / "fig")
    assert len(msgs) == len(plots.PLOTTERS)
    assert not [m for m in msgs if "missing" in m or "not in the expected form" in m], msgs
    assert len(list((tmp_path / "fig").glob("*.png"))) == len(plots.PLOTTERS)


def test_malformed_data_is_skipped_not_raised(variant, tmp_path):
    d = tmp_path / "build"
    (d / "esd_bench" / "schematic").mkdir(parents=True)
    (d / "esd_bench" / "schematic" / "results.json").write_text('{"results": {"typ": {"clamp_pos_10mA": {}}}}')
    msgs = plots.make_all(variant, d, tmp_path / "fig")
    assert len(msgs) == len(plots.PLOTTERS)


def test_make_all_removes_a_stale_figure(variant, tmp_path):
    figdir = tmp_path / "fig"
    figdir.mkdir()
    (figdir / "esd_clamp.png").write_bytes(b"old")
    msgs = plots.make_all(variant, tmp_path / "nothing", figdir)
    assert any(m.startswith("esd_clamp:") and "missing" in m for m in msgs)
    assert not (figdir / "esd_clamp.png").exists()
