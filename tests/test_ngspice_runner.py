"""The ngspice runner (whittle.sim.ngspice): a deck's limit is CPU time, not wall time, so a simulation
that is merely slowed by a loaded machine finishes while a runaway one is stopped; a transient that
stops on 'timestep too small' is run once more with Gear integration."""
import time

import pytest

from whittle.sim.ngspice import RETRY_OPTION, run_deck

BUSY = """* a transient far longer than its CPU limit
V1 a 0 sin(0 1 1k)
R1 a 0 1k
.control
tran 1n 100
.endc
.end
"""


def test_runaway_deck_stopped_by_its_cpu_limit(tmp_path):
    t0 = time.time()
    r = run_deck(BUSY, tmp_path / "busy", "busy", timeout=2)
    assert r.returncode != 0 and r.log.startswith("TIMEOUT after 2 s of CPU")
    assert time.time() - t0 < 30


def test_sleeping_deck_is_not_killed_by_the_cpu_limit(tmp_path):
    """A deck that waits (here: the shell's sleep through ngspice's 'shell' command) uses no CPU: its wall
    time may exceed the CPU limit and it still completes."""
    deck = """* waits 3 s, then measures
V1 a 0 1
R1 a 0 1k
.control
shell sleep 3
op
echo RESULT i $&i(V1)
.endc
.end
"""
    r = run_deck(deck, tmp_path / "wait", "wait", timeout=2)
    assert r.returncode == 0 and r.results["i"] == pytest.approx(-1e-3) and r.wall_s >= 3


def test_timestep_failure_retried_with_gear(tmp_path, monkeypatch):
    """The retry path: a first run whose log says 'timestep too small' is run again with the Gear option in
    the deck (the first log is kept)."""
    import whittle.sim.ngspice as N
    calls = []
    real = N._run_deck_once

    def fake(deck, workdir, name, timeout):
        calls.append(deck)
        r = real(deck, workdir, name, timeout)
        if len(calls) == 1:
            r.log = "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n" + r.log
        return r
    monkeypatch.setattr(N, "_run_deck_once", fake)
    deck = "* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT i $&i(V1)\n.endc\n.end\n"
    r = N.run_deck(deck, tmp_path / "retry", "retry")
    assert len(calls) == 2 and RETRY_OPTION not in calls[0] and calls[1].splitlines()[1] == RETRY_OPTION
    assert r.extra["retried"] == RETRY_OPTION and r.results["i"] == pytest.approx(-1e-3)
    assert (tmp_path / "retry" / "retry.first.out").exists()


def test_timestep_failure_retried_with_gear_then_tighter_tolerance(tmp_path, monkeypatch):
    """A run that stops again under Gear is run once more with Gear and reltol 1e-4 (both logs kept); a run
    that stops a third time is returned as it is (no endless retries)."""
    import whittle.sim.ngspice as N
    for fails, want in ((2, 3), (9, 3)):
        calls = []
        real = N._run_deck_once

        def fake(deck, workdir, name, timeout):
            calls.append(deck)
            r = real(deck, workdir, name, timeout)
            if len(calls) <= fails:
                r.log = "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n" + r.log
            return r
        monkeypatch.setattr(N, "_run_deck_once", fake)
        deck = "* ok\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT i $&i(V1)\n.endc\n.end\n"
        d = tmp_path / f"retry{fails}"
        r = N.run_deck(deck, d, "retry")
        assert len(calls) == want
        assert calls[2].splitlines()[1] == N.RETRY_OPTION_2 and N.RETRY_OPTION not in calls[2].replace(N.RETRY_OPTION_2, "")
        assert r.extra["retried"] == N.RETRY_OPTION_2
        assert (d / "retry.first.out").exists() and (d / "retry.try2.out").exists()
        monkeypatch.setattr(N, "_run_deck_once", real)
