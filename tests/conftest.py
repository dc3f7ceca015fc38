import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT / "tests"))

_BUILDS = []
# every tool the tests run; a missing one stops the run with its name
TOOLS = ("ngspice", "klayout", "xschem", "openvaf", "rsvg-convert")


def pytest_configure(config):
    missing = [t for t in TOOLS if shutil.which(t) is None]
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if shutil.which(py) is None:
        missing.append(f"the kit's DRC/LVS python (PYTHON_EXE={py})")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not kit.is_dir():
        missing.append(f"the ihp-sg13g2 kit (looked in {kit})")
    if missing:
        raise pytest.UsageError("tools the tests need are missing: " + ", ".join(missing))


def pytest_sessionstart(session):
    """Start every end-to-end build as the run begins (in the xdist controller, or the only process
    without xdist), so the two variants build side by side whatever worker their tests land on. Only
    when the whole tests/ folder runs unfiltered (what `make test` does)."""
    import threading
    cfg = session.config
    if hasattr(cfg, "workerinput") or cfg.option.keyword or cfg.option.markexpr:
        return
    if not any(Path(a).resolve() == ROOT / "tests" for a in cfg.args):
        return
    from e2e_build import VARIANTS, build_once
    for v in VARIANTS:
        t = threading.Thread(target=build_once, args=(v,), name=f"e2e-{v}", daemon=True)
        t.start()
        _BUILDS.append(t)


def pytest_sessionfinish(session, exitstatus):
    for t in _BUILDS:
        t.join()


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """The unmet list (UNMET.yaml), printed at the end of every run, pass or fail, with the value this run's
    end-to-end builds measured beside each listed one (whittle.signoff.unmet)."""
    if hasattr(config, "workerinput"):
        return
    from whittle.signoff import unmet
    tr = terminalreporter
    tr.write_sep("=", "unmet list (UNMET.yaml): figures not met yet and parts not built yet")
    try:
        entries = unmet.load()
    except unmet.UnmetError as exc:
        tr.write_line(f"UNMET.yaml cannot be read: {exc}")
        return
    from e2e_build import VARIANTS
    for line in unmet.table_lines(entries, unmet.build_docs(VARIANTS)):
        tr.write_line(line)
