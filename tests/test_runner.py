import errno
import json
import os
import resource
import shutil

import pytest

from reflop.characterise import runner

DECK = """* tiny deck
v1 a 0 1
r1 a 0 1k
.control
op
let current = -i(v1)
echo "@reflop current $&current"
.endc
.end
"""


def test_results_are_read_by_name():
    log = "noise\n@reflop delay 1.5e-10\n@reflop slew 2e-11\n"
    assert runner.parse_results(log, ["delay", "slew"]) == {"delay": 1.5e-10, "slew": 2e-11}


@pytest.mark.parametrize("log, reason", [
    ("@reflop delay 1.5e-10\n", "missing"),
    ("@reflop delay\n@reflop slew 1e-11\n", "unparsed"),
    ("@reflop delay abc\n@reflop slew 1e-11\n", "unparsed"),
    ("@reflop delay nan\n@reflop slew 1e-11\n", "not finite"),
    ("", "missing"),
])
def test_missing_or_garbled_results_fail(log, reason):
    with pytest.raises(runner.JobError, match=reason):
        runner.parse_results(log, ["delay", "slew"])


def test_key_follows_deck_included_text_and_version(tmp_path, monkeypatch):
    included = tmp_path / "cell.sp"
    included.write_text("r1 a 0 1k\n")
    deck = f'* deck\n.include "{included}"\n.end\n'
    first = runner.job_key(deck)
    assert runner.job_key(deck) == first

    assert runner.job_key(deck.replace("* deck", "* deck 2")) != first

    included.write_text("r1 a 0 2k\n")
    assert runner.job_key(deck) != first
    included.write_text("r1 a 0 1k\n")
    assert runner.job_key(deck) == first

    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-0")
    assert runner.job_key(deck) != first


def test_key_follows_included_bytes_at_same_size_and_mtime(tmp_path):
    included = tmp_path / "cell.sp"
    included.write_text("r1 a 0 1k\n")
    deck = f'* deck\n.include "{included}"\n.end\n'
    first = runner.job_key(deck)
    before = included.stat()
    included.write_text("r1 a 0 2k\n")
    os.utime(included, ns=(before.st_atime_ns, before.st_mtime_ns))
    after = included.stat()
    assert (after.st_size, after.st_mtime_ns) == (before.st_size, before.st_mtime_ns)
    assert runner.job_key(deck) != first


def test_missing_include_fails(tmp_path):
    with pytest.raises(runner.JobError, match="not found"):
        runner.job_key(f'* deck\n.include "{tmp_path / "absent.sp"}"\n.end\n')


def test_lib_section_line_names_no_file():
    text = '.lib "/models/all.spice" tt\n.lib tt\n.include other.spice\n'
    assert sorted(runner.included_names(text)) == ["/models/all.spice", "other.spice"]


def test_job_runs_and_is_cached(tmp_path):
    job = runner.Job("tiny", DECK, ["current"])
    first, = runner.run_jobs([job], tmp_path, kind="grid")
    assert first.ok and not first.cached
    assert first.values["current"] == pytest.approx(1e-3)
    again, = runner.run_jobs([job], tmp_path, kind="grid")
    assert again.cached and again.values == first.values


def test_garbled_cache_entry_is_run_again(tmp_path):
    job = runner.Job("tiny", DECK, ["current"])
    runner.run_jobs([job], tmp_path, kind="grid")
    path = runner.Cache(tmp_path / "cache").path(job.key())
    path.write_text('{"name": "tiny", "ok": true, "values": {"current": ')
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert result.ok and not result.cached
    assert json.loads(path.read_text())["values"]["current"] == pytest.approx(1e-3)


def test_cached_entry_without_a_value_is_not_read_as_zero(tmp_path):
    job = runner.Job("tiny", DECK, ["current"])
    runner.run_jobs([job], tmp_path, kind="grid")
    path = runner.Cache(tmp_path / "cache").path(job.key())
    entry = json.loads(path.read_text())
    entry["values"] = {}
    path.write_text(json.dumps(entry))
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert result.ok and not result.cached and result.values["current"] == pytest.approx(1e-3)


def test_failed_measure_is_stored_as_failed_with_its_reason(tmp_path):
    deck = DECK.replace('echo "@reflop current $&current"', "meas op nothing find v(nowhere)")
    job = runner.Job("broken", deck, ["current"])
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert not result.ok and result.reason
    with pytest.raises(runner.JobError):
        result.require()
    again, = runner.run_jobs([job], tmp_path, kind="grid")
    assert again.cached and not again.ok


def test_ngspice_error_is_a_failure(tmp_path):
    deck = DECK.replace("r1 a 0 1k", "r1 a 0 {undefined_parameter}")
    result, = runner.run_jobs([runner.Job("error", deck, ["current"])], tmp_path, kind="grid")
    assert not result.ok
    assert result.retries == len(runner.GMIN_STEPS) - 1


def test_failed_job_keeps_its_deck_and_log_and_a_good_job_leaves_nothing(tmp_path):
    good = runner.Job("tiny", DECK, ["current"])
    broken = runner.Job("broken", DECK.replace("let current", "let other"), ["current"])
    runner.run_jobs([good, broken], tmp_path, kind="grid", jobs_at_once=1)
    failed = tmp_path / "failed"
    assert [path.name for path in failed.iterdir()] == [broken.key()]
    assert sorted(path.name for path in (failed / broken.key()).iterdir()) == ["deck.log", "deck.sp"]
    assert not any((tmp_path / "runs").iterdir())


def killing_deck(tmp_path, kills):
    """DECK whose ngspice kills itself on its first KILLS runs."""
    script = tmp_path / "kill.sh"
    script.write_text(f'echo >> "$0.count"\ntest $(wc -l < "$0.count") -gt {kills} || kill -KILL "$1"\n')
    # ngspice puts its own process id for $$ before the shell sees the line, and would
    # read $PPID as one of its own variables; the script keeps the shell syntax away from it.
    return DECK.replace("op\n", f"shell sh {script} $$\nop\n")


@pytest.mark.parametrize("kills", [1, runner.LOST_RERUNS])
def test_killed_ngspice_is_rerun_and_cached(tmp_path, kills):
    job = runner.Job("killed", killing_deck(tmp_path, kills), ["current"])
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert result.ok and result.retries == kills
    assert runner.Cache(tmp_path / "cache").path(job.key()).exists()
    assert not (tmp_path / "failed").exists()


def test_ngspice_killed_on_every_attempt_fails_and_is_not_cached(tmp_path):
    job = runner.Job("killed", killing_deck(tmp_path, runner.LOST_RERUNS + 1), ["current"])
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert not result.ok and "killed by signal 9" in result.reason
    assert result.retries == runner.LOST_RERUNS
    with pytest.raises(runner.JobError, match="signal 9"):
        result.require()
    assert not runner.Cache(tmp_path / "cache").path(job.key()).exists()
    assert (tmp_path / "failed" / job.key() / "deck.log").exists()

    # the fourth ngspice lives
    again, = runner.run_jobs([job], tmp_path, kind="grid")
    assert again.ok and not again.cached


def test_dead_worker_leaves_its_job_uncached(tmp_path):
    script = tmp_path / "kill_parent.sh"
    script.write_text('kill -KILL $(ps -o ppid= -p "$1")\n')
    killer = runner.Job("killer", DECK.replace("op\n", f"shell sh {script} $$\nop\n"), ["current"])
    jobs = [killer, runner.Job("tiny", DECK, ["current"])]
    with pytest.raises(runner.JobError, match="worker process died"):
        runner.run_jobs(jobs, tmp_path, kind="grid", jobs_at_once=2)
    assert not runner.Cache(tmp_path / "cache").path(killer.key()).exists()


def test_a_result_named_like_an_error_is_not_an_ngspice_error():
    assert runner._ngspice_error("@reflop slew_error 1e-12\n") == ""
    assert runner._ngspice_error("Error: no such vector slew\n") == "Error: no such vector slew"


# CPU time of the ngspice processes

BUSY = DECK.replace("op\n", "let count = 0\nrepeat 40000\nlet count = count + 1\nend\nop\n")


def test_cpu_seconds_agree_with_the_resource_usage_of_the_children(tmp_path):
    job = runner.Job("busy", BUSY, ["current"])
    job.key()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, = runner.run_jobs([job], tmp_path, kind="grid", jobs_at_once=1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    assert result.ok and result.cpu_seconds > 0.3
    assert result.cpu_seconds == pytest.approx(children, rel=0.02, abs=0.02)
    assert result.wall_seconds >= result.cpu_seconds * 0.9


def test_tally_by_deck_kind(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "TALLY", runner.Tally())
    job = runner.Job("tiny", DECK, ["current"])
    first, = runner.run_jobs([job], tmp_path, kind="pins")
    runner.run_jobs([job], tmp_path, kind="leakage")
    stored = runner.TALLY.stored()
    assert list(stored["kinds"]) == ["pins", "leakage"]
    pins, leakage = stored["kinds"]["pins"], stored["kinds"]["leakage"]
    assert (pins["jobs"], pins["cached"], leakage["jobs"], leakage["cached"]) == (1, 0, 0, 1)
    assert pins["cpu_seconds"] == pytest.approx(first.cpu_seconds, rel=1e-9, abs=0)
    assert leakage["cpu_seconds"] == 0 and leakage["wall_seconds"] > 0
    assert (stored["jobs"], stored["cached"]) == (1, 1)
    assert stored["wall_seconds"] == pytest.approx(pins["wall_seconds"] + leakage["wall_seconds"], rel=1e-9, abs=0)


def test_a_job_of_its_own_kind_is_tallied_under_it(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "TALLY", runner.Tally())
    own = runner.Job("fine", DECK.replace("1k", "2k"), ["current"], kind="step_check")
    runner.run_jobs([runner.Job("tiny", DECK, ["current"]), own], tmp_path, kind="grid")
    stored = runner.TALLY.stored()["kinds"]
    assert (stored["grid"]["jobs"], stored["step_check"]["jobs"]) == (1, 1)
    # the call's wall time goes to the call's kind
    assert stored["step_check"]["wall_seconds"] == 0 and stored["grid"]["wall_seconds"] > 0


def test_unknown_deck_kind_is_refused(tmp_path):
    with pytest.raises(ValueError, match="deck kind"):
        runner.run_jobs([runner.Job("tiny", DECK, ["current"])], tmp_path, kind="grids")


# a run short of memory says nothing about the deck

OUT_OF_MEMORY = "Error: malloc: can't allocate 8589934592 bytes."


def stand_in(tmp_path, monkeypatch, failures, message=OUT_OF_MEMORY, stream=" >&2"):
    """An ngspice on PATH that prints message and exits 1 on its first FAILURES runs, and keeps the deck
    of run N as deckN.sp."""
    runner.ngspice_version()
    folder = tmp_path / "bin"
    folder.mkdir()
    count = tmp_path / "count"
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\necho >> "{count}"\nrun=$(wc -l < "{count}")\n'
                      f'cp deck.sp "{tmp_path}/deck$run.sp"\n'
                      f'if [ "$run" -le {failures} ]; then\n'
                      f'    echo "{message}"{stream}\n    exit 1\nfi\n'
                      f'exec {shutil.which("ngspice")} "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("failures", [1, runner.LOST_RERUNS])
def test_out_of_memory_is_run_again_and_then_cached(tmp_path, monkeypatch, failures):
    stand_in(tmp_path, monkeypatch, failures)
    job = runner.Job("memory", DECK, ["current"])
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert result.ok and result.retries == failures
    assert runner.Cache(tmp_path / "cache").path(job.key()).exists()


def test_out_of_memory_on_every_run_fails_and_is_not_cached(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, runner.LOST_RERUNS + 1)
    job = runner.Job("memory", DECK, ["current"])
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert not result.ok and "can't allocate" in result.reason
    assert result.retries == runner.LOST_RERUNS
    with pytest.raises(runner.JobError, match="can't allocate"):
        result.require()
    assert not runner.Cache(tmp_path / "cache").path(job.key()).exists()
    assert (tmp_path / "failed" / job.key() / "deck.log").exists()


def test_a_launch_that_fails_for_memory_is_not_cached(tmp_path, monkeypatch):
    job = runner.Job("memory", DECK, ["current"])
    job.key()

    def refuse(*arguments, **options):
        raise OSError(errno.ENOMEM, "Cannot allocate memory")

    monkeypatch.setattr(runner.subprocess, "Popen", refuse)
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert not result.ok and "Cannot allocate memory" in result.reason
    assert result.retries == runner.LOST_RERUNS
    assert not runner.Cache(tmp_path / "cache").path(job.key()).exists()


def test_resource_messages_and_deck_errors_apart():
    assert runner._resource_error(f"Note: x\n{OUT_OF_MEMORY}\n") == OUT_OF_MEMORY
    assert runner._resource_error("Error: LU Decomposition Failed - NO MEMORY\n")
    assert runner._resource_error("Error: no such vector slew\n") == ""


# a transient whose time step collapses

TRANSIENT = """* tiny transient
v1 a 0 pulse(0 1 1n 100p 100p 1n 3n)
r1 a b 1k
c1 b 0 100f
.control
tran 1.0000e-11 3.000000e-09 0 2.0000e-11
meas tran peak max v(b)
echo "@reflop peak $&peak"
.endc
.end
"""

TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 1.4e-09, timestep = 1.25e-22: trouble with node vd#branch"


def collapsing(tmp_path, monkeypatch, failures):
    """An ngspice that stops on its first FAILURES runs as a transient does when its step collapses."""
    stand_in(tmp_path, monkeypatch, failures, message=TIMESTEP, stream="")


def transient_of(deck):
    (line,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    return [float(value) for value in line.split()[1:]]


def test_a_collapsing_step_runs_again_at_half_the_step(tmp_path, monkeypatch):
    collapsing(tmp_path, monkeypatch, 1)
    runner.TALLY = runner.Tally()
    job = runner.Job("rc", TRANSIENT, ["peak"], points="(1e-10 s, 1e-13 F)")
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert result.ok and result.fallback == "half step" and result.retries == 1
    assert result.values["peak"] == pytest.approx(1.0, abs=0.01)
    assert transient_of((tmp_path / "deck2.sp").read_text()) == [5e-12, 3e-9, 0, 1e-11]
    assert ".option method=gear" not in (tmp_path / "deck2.sp").read_text()
    assert runner.TALLY.fallbacks == [{"job": "rc", "points": "(1e-10 s, 1e-13 F)", "fallback": "half step",
                                       "ok": True}]
    assert runner.TALLY.stored()["fallbacks"] == runner.TALLY.fallbacks

    # the cache keeps the fallback, so a second run names it as well
    runner.TALLY = runner.Tally()
    again, = runner.run_jobs([job], tmp_path, kind="grid")
    assert again.cached and again.fallback == "half step" and runner.TALLY.fallbacks[0]["fallback"] == "half step"


def test_then_with_gear_at_half_the_step(tmp_path, monkeypatch):
    collapsing(tmp_path, monkeypatch, 2)
    result, = runner.run_jobs([runner.Job("rc", TRANSIENT, ["peak"])], tmp_path, kind="grid")
    assert result.ok and result.fallback == "gear" and result.retries == 2
    third = (tmp_path / "deck3.sp").read_text()
    assert third.splitlines()[1] == ".option method=gear"
    assert transient_of(third) == [5e-12, 3e-9, 0, 1e-11]


def test_a_step_that_collapses_after_both_fallbacks_fails(tmp_path, monkeypatch):
    collapsing(tmp_path, monkeypatch, 3)
    runner.TALLY = runner.Tally()
    job = runner.Job("rc", TRANSIENT, ["peak"])
    result, = runner.run_jobs([job], tmp_path, kind="grid")
    assert not result.ok and "Timestep too small" in result.reason and "gear fallback" in result.reason
    assert result.retries == 2 and not (tmp_path / "deck4.sp").exists()
    with pytest.raises(runner.JobError, match="Timestep too small"):
        result.require()
    assert runner.TALLY.fallbacks[0]["ok"] is False

    # stored as failed, and read back as failed with its fallback
    cached, = runner.run_jobs([job], tmp_path, kind="grid")
    assert cached.cached and not cached.ok and cached.fallback == "gear"


def test_other_ngspice_errors_keep_the_gmin_steps(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, 1, message="Error: singular matrix: check node b", stream="")
    result, = runner.run_jobs([runner.Job("rc", TRANSIENT, ["peak"])], tmp_path, kind="grid")
    assert result.ok and result.fallback == "" and result.retries == 1
    second = (tmp_path / "deck2.sp").read_text()
    assert ".option gminsteps=50" in second and transient_of(second) == [1e-11, 3e-9, 0, 2e-11]


def test_a_fallback_deck_halves_every_transient_and_refuses_an_odd_one():
    deck = TRANSIENT.replace("tran 1.0000e-11", "reset\ntran 1.0000e-11", 1) + "tran 4e-12 1e-9 0 8e-12\n"
    halved = runner.fallback_deck(deck, "half step")
    steps = [[float(value) for value in line.split()[1:]] for line in halved.splitlines() if line.startswith("tran ")]
    assert steps == [[5e-12, 3e-9, 0, 1e-11], [2e-12, 1e-9, 0, 4e-12]]
    with pytest.raises(ValueError, match="not understood"):
        runner.fallback_deck(TRANSIENT.replace("0 2.0000e-11", "0"), "half step")
    with pytest.raises(ValueError, match="unknown fallback"):
        runner.fallback_deck(TRANSIENT, "trap")


def test_a_cache_entry_with_an_unknown_fallback_is_run_again(tmp_path):
    job = runner.Job("rc", TRANSIENT, ["peak"])
    runner.run_jobs([job], tmp_path, kind="grid")
    path = runner.Cache(tmp_path / "cache").path(job.key())
    entry = json.loads(path.read_text())
    entry["fallback"] = "euler"
    path.write_text(json.dumps(entry))
    assert runner.Cache(tmp_path / "cache").get(job.key()) is None and not path.exists()
