"""Run ngspice benches: fill a control-script template from benches/, run it in its own folder,
collect the `RESULT name value` lines it echoes. Many decks run as parallel processes sized by nproc."""
from __future__ import annotations

import os
import re
import signal
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from whittle import ROOT

BENCH_DIR = ROOT / "benches"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# Our own .spiceinit, independent of the ambient $PDK (which is sky130A on these machines).
SPICEINIT = f"""* whittle-pads .spiceinit for IHP SG13G2
set ngbehavior=hsa
set num_threads=1
setcs sourcepath = ( $sourcepath {MODELS} )
osdi '{OSDI}/psp103.osdi'
osdi '{OSDI}/psp103_nqs.osdi'
osdi '{OSDI}/r3_cmc.osdi'
osdi '{OSDI}/mosvar.osdi'
"""

RESULT_RE = re.compile(r"^RESULT\s+(\S+)\s+(\S+)", re.M)


def sim_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = PDK_ROOT
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


def corner_libs(mos="mos_tt", cap="cap_typ", res="res_typ", dio="dio_tt") -> str:
    """Model-library lines for one corner (mos may be a *_mismatch section for Monte Carlo)."""
    return "\n".join([f".lib cornerMOSlv.lib {mos}", f".lib cornerCAP.lib {cap}",
                      f".lib cornerRES.lib {res}", f".lib cornerDIO.lib {dio}"])


PLACEHOLDER_RE = re.compile(r"\{\{\s*(\w+)\s*\}\}")


def fill(template_name: str, **values) -> str:
    """Fill benches/<template_name>: {{name}} placeholders (ngspice keeps its own $ syntax).
    A placeholder without a value is an error, so no bench runs half-filled."""
    text = (BENCH_DIR / template_name).read_text()

    def sub(m):
        if m.group(1) not in values:
            raise KeyError(f"bench {template_name}: no value for {{{{{m.group(1)}}}}}")
        return str(values[m.group(1)])
    return PLACEHOLDER_RE.sub(sub, text)


@dataclass
class DeckResult:
    name: str
    results: dict
    wall_s: float
    returncode: int
    log: str
    workdir: Path
    extra: dict = field(default_factory=dict)

    def __getitem__(self, k):
        return self.results[k]

    def get(self, k, default=float("nan")):
        return self.results.get(k, default)


def _parse_num(s: str) -> float:
    try:
        return float(s)
    except ValueError:
        return float("nan")


# A transient that stops on "timestep too small" (seen at ss_lv_cold on the ESD diodes in the channel step
# bench, and only for some step ceilings) is run once more with Gear integration, the usual remedy; the
# first log is kept beside the second and the retry is noted in the result (extra["retried"]).
RETRY_OPTION = ".options method=gear"
# and if Gear stops too, once more with a tighter relative tolerance (a more accurate run, no circuit change):
# the heavy class's channel step at ss_lv_cold stopped 0.8 us after the edge with Gear alone (issue 13)
RETRY_OPTION_2 = ".options method=gear reltol=1e-4"


# A deck's time limit is CPU time (a hung or runaway simulation burns CPU): on a loaded 2-core machine
# with both end-to-end builds running, the extracted loop gain took > 900 s of wall time for ~330 s of
# CPU and was killed by the old wall-clock limit. The wall clock only stops a process that sleeps.
WALL_FACTOR = 4


def _timestep_failure(out: str) -> bool:
    return "timestep too small" in out.lower()


def run_deck(deck: str, workdir: Path, name: str = "deck", timeout: float = 900) -> DeckResult:
    r = _run_deck_once(deck, workdir, name, timeout)
    head, _, rest = deck.partition("\n")
    for k, opt in enumerate((RETRY_OPTION, RETRY_OPTION_2), 1):
        if not _timestep_failure(r.log) or opt in deck:
            break
        (Path(workdir) / f"{name}.{'first' if k == 1 else f'try{k}'}.out").write_text(r.log)
        r2 = _run_deck_once(f"{head}\n{opt}\n{rest}", workdir, name, timeout)
        r2.wall_s += r.wall_s
        r2.extra["retried"] = opt
        r = r2
    return r


def _run_deck_once(deck: str, workdir: Path, name: str, timeout: float) -> DeckResult:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    t0 = time.time()
    cpu = int(timeout)
    try:
        # the shell sets the CPU limit and becomes ngspice (no preexec_fn: the benches run from threads)
        p = subprocess.run(["sh", "-c", f"ulimit -S -t {cpu} && exec ngspice -b {deck_path.name}"], cwd=workdir,
                           env=sim_env(), capture_output=True, text=True, timeout=WALL_FACTOR * timeout)
        out, rc = p.stdout + p.stderr, p.returncode
        if rc in (-signal.SIGXCPU, -signal.SIGKILL):
            out = f"TIMEOUT after {cpu} s of CPU\n{out}"
    except subprocess.TimeoutExpired as exc:
        out, rc = f"TIMEOUT after {WALL_FACTOR * timeout} s wall\n{exc.stdout or ''}", -1
    wall = time.time() - t0
    (workdir / f"{name}.out").write_text(out)
    res = {k: _parse_num(v) for k, v in RESULT_RE.findall(out)}
    return DeckResult(name, res, wall, rc, out, workdir)


def jobs() -> int:
    """Parallel ngspice processes: WHITTLE_JOBS, else the cores this process may run on (nproc)."""
    return max(1, int(os.environ.get("WHITTLE_JOBS", len(os.sched_getaffinity(0)))))


def run_many(decks: list[tuple[str, Path, str]], progress: str = "") -> list[DeckResult]:
    """Run (deck, workdir, name) triples as parallel ngspice processes, one per core."""
    done = 0
    total = len(decks)

    def one(args):
        nonlocal done
        r = run_deck(*args)
        done += 1
        if progress:
            print(f"  [{progress}] {done}/{total} {args[2]} ({r.wall_s:.1f} s)", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        return list(pool.map(one, decks))
