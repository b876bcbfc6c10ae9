from reflop import cli


def test_unknown_cell_fails_with_a_clear_error(tmp_path, capsys):
    status = cli.main(["characterise", "--cells", "nokit", "--work", str(tmp_path)])
    assert status == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_corner_fails_with_a_clear_error(tmp_path, capsys):
    status = cli.main(["extract", "--cells", "dfxtp_1", "--corner", "tt_hot", "--work", str(tmp_path)])
    assert status == 0      # extraction does not depend on the corner
    status = cli.main(["characterise", "--cells", "dfxtp_1", "--corner", "tt_hot", "--work", str(tmp_path)])
    assert status == 1
    assert "tt_hot" in capsys.readouterr().err


def test_liberty_without_results_fails(tmp_path, capsys):
    status = cli.main(["liberty", "--cells", "dfxtp_1", "--work", str(tmp_path)])
    assert status == 1
    assert "reflop characterise" in capsys.readouterr().err


def test_grid_that_still_misses_fails_the_command(tmp_path, monkeypatch, capsys):
    from reflop.characterise import cell as characterised

    def fake(cell, corner, work, refine, progress, residual=(1,)):
        return {"timing": [{"related_pin": "CLK", "pin": "Q", "residual": list(residual)}]}

    monkeypatch.setattr(characterised, "characterise", fake)
    monkeypatch.setattr(cli, "write_characterised", lambda cell, corner, work: tmp_path / "x.lib")
    assert cli.main(["characterise", "--cells", "dfxtp_1", "--work", str(tmp_path)]) == 1
    assert "dfxtp_1 CLK->Q" in capsys.readouterr().err

    monkeypatch.setattr(characterised, "characterise",
                        lambda cell, corner, work, refine, progress: fake(cell, corner, work, refine, progress, ()))
    assert cli.main(["characterise", "--cells", "dfxtp_1", "--work", str(tmp_path)]) == 0
