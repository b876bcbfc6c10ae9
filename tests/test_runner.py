import json
import os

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
    first, = runner.run_jobs([job], tmp_path)
    assert first.ok and not first.cached
    assert first.values["current"] == pytest.approx(1e-3)
    again, = runner.run_jobs([job], tmp_path)
    assert again.cached and again.values == first.values


def test_garbled_cache_entry_is_run_again(tmp_path):
    job = runner.Job("tiny", DECK, ["current"])
    runner.run_jobs([job], tmp_path)
    path = runner.Cache(tmp_path / "cache").path(job.key())
    path.write_text('{"name": "tiny", "ok": true, "values": {"current": ')
    result, = runner.run_jobs([job], tmp_path)
    assert result.ok and not result.cached
    assert json.loads(path.read_text())["values"]["current"] == pytest.approx(1e-3)


def test_cached_entry_without_a_value_is_not_read_as_zero(tmp_path):
    job = runner.Job("tiny", DECK, ["current"])
    runner.run_jobs([job], tmp_path)
    path = runner.Cache(tmp_path / "cache").path(job.key())
    entry = json.loads(path.read_text())
    entry["values"] = {}
    path.write_text(json.dumps(entry))
    result, = runner.run_jobs([job], tmp_path)
    assert result.ok and not result.cached and result.values["current"] == pytest.approx(1e-3)


def test_failed_measure_is_stored_as_failed_with_its_reason(tmp_path):
    deck = DECK.replace('echo "@reflop current $&current"', "meas op nothing find v(nowhere)")
    job = runner.Job("broken", deck, ["current"])
    result, = runner.run_jobs([job], tmp_path)
    assert not result.ok and result.reason
    with pytest.raises(runner.JobError):
        result.require()
    again, = runner.run_jobs([job], tmp_path)
    assert again.cached and not again.ok


def test_ngspice_error_is_a_failure(tmp_path):
    deck = DECK.replace("r1 a 0 1k", "r1 a 0 {undefined_parameter}")
    result, = runner.run_jobs([runner.Job("error", deck, ["current"])], tmp_path)
    assert not result.ok
    assert result.retries == len(runner.GMIN_STEPS) - 1


def test_failed_job_keeps_its_deck_and_log_and_a_good_job_leaves_nothing(tmp_path):
    good = runner.Job("tiny", DECK, ["current"])
    broken = runner.Job("broken", DECK.replace("let current", "let other"), ["current"])
    runner.run_jobs([good, broken], tmp_path, jobs_at_once=1)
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


@pytest.mark.parametrize("kills", [1, runner.KILLED_RERUNS])
def test_killed_ngspice_is_rerun_and_cached(tmp_path, kills):
    job = runner.Job("killed", killing_deck(tmp_path, kills), ["current"])
    result, = runner.run_jobs([job], tmp_path)
    assert result.ok and result.retries == kills
    assert runner.Cache(tmp_path / "cache").path(job.key()).exists()
    assert not (tmp_path / "failed").exists()


def test_ngspice_killed_on_every_attempt_fails_and_is_not_cached(tmp_path):
    job = runner.Job("killed", killing_deck(tmp_path, runner.KILLED_RERUNS + 1), ["current"])
    result, = runner.run_jobs([job], tmp_path)
    assert not result.ok and "killed by signal 9" in result.reason
    assert result.retries == runner.KILLED_RERUNS
    with pytest.raises(runner.JobError, match="signal 9"):
        result.require()
    assert not runner.Cache(tmp_path / "cache").path(job.key()).exists()
    assert (tmp_path / "failed" / job.key() / "deck.log").exists()

    # the fourth ngspice lives
    again, = runner.run_jobs([job], tmp_path)
    assert again.ok and not again.cached


def test_dead_worker_leaves_its_job_uncached(tmp_path):
    script = tmp_path / "kill_parent.sh"
    script.write_text('kill -KILL $(ps -o ppid= -p "$1")\n')
    killer = runner.Job("killer", DECK.replace("op\n", f"shell sh {script} $$\nop\n"), ["current"])
    jobs = [killer, runner.Job("tiny", DECK, ["current"])]
    with pytest.raises(runner.JobError, match="worker process died"):
        runner.run_jobs(jobs, tmp_path, jobs_at_once=2)
    assert not runner.Cache(tmp_path / "cache").path(killer.key()).exists()


def test_a_result_named_like_an_error_is_not_an_ngspice_error():
    assert runner._ngspice_error("@reflop slew_error 1e-12\n") == ""
    assert runner._ngspice_error("Error: no such vector slew\n") == "Error: no such vector slew"
