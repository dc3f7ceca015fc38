"""Datasheet figures, drawn from the bench outputs under build/<variant>/ (never from typed numbers).
Each plotter returns a message; one whose data is missing says so and draws nothing."""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PLOTTERS = []


def plotter(fn):
    PLOTTERS.append(fn)
    return fn


def _load(path: Path):
    return json.loads(path.read_text()) if path.exists() else None


def make_all(variant, outdir: Path, figdir: Path) -> list:
    msgs = []
    for fn in PLOTTERS:
        try:
            msgs.append(fn(variant, Path(outdir), Path(figdir)))
        except (KeyError, TypeError, ValueError, IndexError) as exc:
            msgs.append(f"{fn.__name__}: data not in the expected form ({exc}); figure skipped")
    return msgs
