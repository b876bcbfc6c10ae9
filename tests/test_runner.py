import json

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
