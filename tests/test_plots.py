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
            "esd_clamp", "amp_bode", "amp_offset_mc", "amp_rejection_noise", "amp_step_waveform",
            "channel_step_waveform", "amp_pm_cf_grid", "esd_clamp_sweep"} <= names


@pytest.mark.parametrize("fn", plots.PLOTTERS, ids=lambda f: f.__name__)
def test_each_plotter_writes_png(fn, variant, outdir, tmp_path):
    figdir = tmp_path / "fig"
    msg = fn(variant, outdir, figdir)
    assert isinstance(msg, str) and "\n" not in msg
    assert "missing" not in msg, msg
    p = figdir / f"{fn.__name__}.png"
    assert p.exists() and p.stat().st_size > 1000, msg
    assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "extracted" in msg or fn.__name__ in ("amp_settling", "amp_offset_mc", "amp_pm_cf_grid") or "curves" in msg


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


def test_malformed_data_is_reported_not_raised(variant, tmp_path):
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


# ---------------------------------------------------------------- what the figures actually hold

@pytest.fixture()
def drawn(monkeypatch):
    """Records, per saved figure, the data each axes carries: lines with at least two finite points
    (their point counts) and bars of finite height, so a plotter that saves an empty frame fails."""
    import math
    seen = {}
    real_save = plots._save

    def spy(fig, figdir, stem):
        lines, bars = [], 0
        for ax in fig.axes:
            for ln in ax.get_lines():
                ys = [y for y in ln.get_ydata() if isinstance(y, (int, float)) and math.isfinite(y)]
                if len(set(ys)) >= 2 and len(set(ln.get_xdata())) >= 2:   # a curve, not an axhline/axvline
                    lines.append(len(ys))
            for cont in ax.containers:
                bars += sum(1 for b in cont if math.isfinite(b.get_height()) and b.get_height() != 0)
        seen[stem] = {"lines": lines, "bars": bars}
        return real_save(fig, figdir, stem)

    monkeypatch.setattr(plots, "_save", spy)
    return seen


@pytest.mark.parametrize("fn", plots.PLOTTERS, ids=lambda f: f.__name__)
def test_each_figure_carries_data(fn, variant, outdir, tmp_path, drawn):
    fn(variant, outdir, tmp_path / "fig")
    got = drawn[fn.__name__]
    assert got["lines"] or got["bars"], f"{fn.__name__} saved a figure without data"


def test_step_waveforms_draw_every_corner_cl_and_view(variant, outdir, tmp_path, drawn):
    # fixture: typ and ss_lv_cold, schematic + extracted copy; the amp at 1 nF, the channel at 100p and 1n
    msg = plots.amp_step_waveform(variant, outdir, tmp_path / "fig")
    assert "4 curves" in msg, msg
    # each curve twice per edge (full scale and error), so 4 curves -> 16 lines of > 20 points
    assert len([n for n in drawn["amp_step_waveform"]["lines"] if n > 20]) == 16
    msg = plots.channel_step_waveform(variant, outdir, tmp_path / "fig")
    assert "8 curves, 2 CL, 2 corners, views schematic, extracted" in msg, msg
    assert len([n for n in drawn["channel_step_waveform"]["lines"] if n > 20]) == 32


def test_pm_cf_grid_draws_each_cf_and_the_nominal_sweep(variant, outdir, tmp_path, drawn):
    msg = plots.amp_pm_cf_grid(variant, outdir, tmp_path / "fig")
    assert "3 Cf values, 9 CL" in msg, msg
    # PM and UGB panels: 3 Cf curves of 9 CL points each, plus the nominal full sweep in both
    assert sorted(drawn["amp_pm_cf_grid"]["lines"]).count(9) == 6
    assert len(drawn["amp_pm_cf_grid"]["lines"]) == 8


def test_esd_sweep_draws_both_polarities_per_corner_and_view(variant, outdir, tmp_path, drawn):
    msg = plots.esd_clamp_sweep(variant, outdir, tmp_path / "fig")
    assert "8 curves, 2 corners, views extracted, schematic" in msg, msg
    assert len([n for n in drawn["esd_clamp_sweep"]["lines"] if n >= 20]) == 8


# ---------------------------------------------------------------- partial data: a message, no figure

def _no_png(figdir, stem):
    return not (figdir / f"{stem}.png").exists()


def test_step_waveform_without_wave_files_says_so(variant, tmp_path):
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    for f in list(d.glob("amp_bench/*/tran_1n/wave_*.txt")) + list(d.glob("channel_bench/*/step/wave_*.txt")):
        f.unlink()
    fig = tmp_path / "fig"
    for fn in (plots.amp_step_waveform, plots.channel_step_waveform):
        msg = fn(variant, d, fig)
        assert "missing" in msg and "wave" in msg, msg
        assert _no_png(fig, fn.__name__)


def test_step_waveform_from_results_without_edge_times_says_so(variant, tmp_path):
    """An older build's results.json (no t_edge_* RESULT lines) beside a waveform: no figure."""
    import json
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    p = d / "amp_bench" / "results.json"
    r = json.loads(p.read_text())
    for b in r["raw"].values():
        for e in b.values():
            for k in ("t_edge_rise", "t_edge_fall"):
                e.get("results", {}).pop(k, None)
    p.write_text(json.dumps(r))
    msg = plots.amp_step_waveform(variant, d, tmp_path / "fig")
    assert "missing" in msg and "re-run" in msg, msg
    assert _no_png(tmp_path / "fig", "amp_step_waveform")


def test_empty_wave_file_is_no_curve(variant, tmp_path):
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    for f in d.glob("channel_bench/*/step/wave_*.txt"):
        f.write_text(" time_s          v_pad\n")   # header only: ngspice stopped before the data
    msg = plots.channel_step_waveform(variant, d, tmp_path / "fig")
    assert "missing" in msg, msg
    assert _no_png(tmp_path / "fig", "channel_step_waveform")


def test_cf_grid_without_its_csv_says_so(variant, tmp_path):
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    (d / "amp_bench" / "cf_grid.csv").unlink()    # pm_over_cl.csv alone is not the Cf grid
    msg = plots.amp_pm_cf_grid(variant, d, tmp_path / "fig")
    assert "missing" in msg and "cf_grid.csv" in msg, msg
    assert _no_png(tmp_path / "fig", "amp_pm_cf_grid")


def test_esd_sweep_without_sweep_files_says_so_while_the_spot_figure_draws(variant, tmp_path):
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    for f in d.glob("esd_bench/*/*/clamp/sweep_*.txt"):
        f.unlink()
    fig = tmp_path / "fig"
    msg = plots.esd_clamp_sweep(variant, d, fig)
    assert "missing" in msg and "sweep" in msg, msg
    assert _no_png(fig, "esd_clamp_sweep")
    assert "missing" not in plots.esd_clamp(variant, d, fig)


# ---------------------------------------------------------------- the datasheet's figure section

def test_figure_section_embeds_drawn_figures_and_lists_missing_ones(variant, tmp_path):
    from whittle.views.datasheet import figure_section
    d = tmp_path / "build"
    shutil.copytree(FIXTURE, d)
    (d / "amp_bench" / "cf_grid.csv").unlink()
    fig = tmp_path / "fig"
    msgs = plots.make_all(variant, d, fig)
    md = "\n".join(figure_section(plots.PLOTTERS, msgs, fig))
    for fn in plots.PLOTTERS:
        if fn is plots.amp_pm_cf_grid:
            assert f"![{fn.__name__}]" not in md
            assert f"*{fn.__name__}* not drawn:" in md and "cf_grid.csv" in md
        else:
            assert f"![{fn.__name__}](figures/{fn.__name__}.png)" in md
    for heading in ("### Amplifier", "### Channel", "### Mux", "### ESD cell"):
        assert heading in md


def test_figure_section_with_no_data_at_all(variant, tmp_path):
    from whittle.views.datasheet import figure_section
    msgs = plots.make_all(variant, tmp_path / "nothing", tmp_path / "fig")
    md = "\n".join(figure_section(plots.PLOTTERS, msgs, tmp_path / "fig"))
    assert "![" not in md
    assert md.count(" not drawn: ") == len(plots.PLOTTERS)
