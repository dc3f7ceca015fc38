import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
sys.path.insert(0, str(ROOT / "tests"))

_BUILDS = []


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
