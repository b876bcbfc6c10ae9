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
