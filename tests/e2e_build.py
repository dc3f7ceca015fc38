"""The end-to-end build of each shipped variant, once per source state and shared by every pytest-xdist
worker (a lock and a stamp file under build/). conftest.py starts both builds when the run begins: they
are the run's long pole, and xdist may otherwise hand both variants' tests to one worker, which then
builds them one after the other (measured on 2 cores: lowcap 20.5 min, then highcap)."""
import fcntl
import json
import os
import subprocess
import sys
import time

from whittle import BUILD, ROOT

VARIANTS = ["lowcap_mux4", "highcap_mux8"]


def _sources_mtime() -> float:
    files = list((ROOT / "whittle").rglob("*.py")) + list((ROOT / "benches").glob("*.sp")) + \
        list((ROOT / "whittle").rglob("*.yaml")) + list((ROOT / "variants").glob("*.yaml"))
    return max(f.stat().st_mtime for f in files)


def build_once(name: str) -> dict:
    """Run `python -m whittle build` once per source state, shared by every xdist worker."""
    BUILD.mkdir(exist_ok=True)
    stamp = BUILD / f".e2e_{name}.json"
    with open(BUILD / f".e2e_{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stamp.exists() and stamp.stat().st_mtime > _sources_mtime():
            return json.loads(stamp.read_text())
        t0 = time.time()
        env = dict(os.environ, PDK="ihp-sg13g2")
        p = subprocess.run([sys.executable, "-m", "whittle", "build", f"variants/{name}.yaml"], cwd=ROOT,
                           env=env, capture_output=True, text=True, timeout=3600)
        res = {"rc": p.returncode, "wall_s": round(time.time() - t0, 1),
               "log": (p.stdout + p.stderr)[-20000:]}
        (BUILD / name / "e2e_build.log").write_text(p.stdout + p.stderr)
        stamp.write_text(json.dumps(res))
        return res
