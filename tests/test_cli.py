from reflop import cli


def test_unknown_cell_fails_with_a_clear_error(tmp_path, capsys):
    status = cli.main(["characterise", "--cells", "nokit", "--work", str(tmp_path)])
    assert status == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_corner_fails_with_a_clear_error(tmp_path, capsys):
    status = cli.main(["extract", "--cells", "dfxtp_1", "--corner", "nocorner_025C_1v80", "--work", str(tmp_path)])
    assert status == 0      # extraction does not depend on the corner
    status = cli.main(["characterise", "--cells", "dfxtp_1", "--corner", "nocorner_025C_1v80",
                       "--work", str(tmp_path)])
    assert status == 1
    assert "nocorner_025C_1v80" in capsys.readouterr().err


def test_liberty_without_results_fails(tmp_path, capsys):
    status = cli.main(["liberty", "--cells", "dfxtp_1", "--work", str(tmp_path)])
    assert status == 1
    assert "reflop characterise" in capsys.readouterr().err


def test_grid_that_still_misses_fails_the_command(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    from reflop.characterise import cell as characterised

    def fake(residual):
        table = SimpleNamespace(related_pin="CLK", pin="Q", residual=residual)
        ngspice = {"jobs": 1, "cached": 0, "transients": 2, "cpu_seconds": 3.0, "wall_seconds": 4.0, "kinds": {}}
        return lambda cell, corner, work, refine, progress: SimpleNamespace(
            cell=cell, corner=corner, timing=[table], ngspice=ngspice)

    monkeypatch.setattr(cli, "write_characterised", lambda cell, corner, work: tmp_path / "x.lib")
    monkeypatch.setattr(characterised, "characterise", fake([1]))
    assert cli.main(["characterise", "--cells", "dfxtp_1", "--work", str(tmp_path)]) == 1
    assert "dfxtp_1 CLK->Q" in capsys.readouterr().err

    monkeypatch.setattr(characterised, "characterise", fake([]))
    assert cli.main(["characterise", "--cells", "dfxtp_1", "--work", str(tmp_path)]) == 0


def test_every_error_of_ours_is_caught_by_the_command():
    import importlib
    import inspect
    import pkgutil

    import reflop
    from reflop.errors import ReflopError

    strays = []
    for module_info in pkgutil.walk_packages(reflop.__path__, "reflop."):
        module = importlib.import_module(module_info.name)
        for name, item in vars(module).items():
            if (inspect.isclass(item) and issubclass(item, Exception) and item.__module__ == module.__name__
                    and not issubclass(item, ReflopError)):
                strays.append(f"{module.__name__}.{name}")
    assert strays == []


def test_an_error_of_ours_is_reported_without_a_traceback(tmp_path, monkeypatch, capsys):
    from reflop.netlist.spice import NetlistError

    def fails(arguments):
        raise NetlistError("cell.sp line 3: garbled")

    monkeypatch.setattr(cli, "command_extract", fails)
    assert cli.main(["extract", "--cells", "dfxtp_1", "--work", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert err.strip() == "reflop: cell.sp line 3: garbled"


def test_sweep_and_variant_refuse_bad_input_with_a_clear_error(tmp_path, capsys):
    assert cli.main(["sweep", "--cells", "dfxtp_1", "--variants", "-1", "--work", str(tmp_path)]) == 1
    assert "--variants" in capsys.readouterr().err
    assert cli.main(["variant", "--cell", "dlxtp_1", "--scale", "slave=1.2", "--work", str(tmp_path)]) == 1
    assert "no stage 'slave'" in capsys.readouterr().err
    assert cli.main(["variant", "--cell", "dfxtp_1", "--scale", "clkbuf=fast", "--work", str(tmp_path)]) == 1
    assert "not understood" in capsys.readouterr().err


def test_a_sweep_report_without_a_sweep_fails(tmp_path, capsys):
    assert cli.main(["sweep-report", "--work", str(tmp_path), "--no-variants-signoff"]) == 1
    assert "run reflop sweep first" in capsys.readouterr().err


def test_kept_results_that_are_missing_fail(tmp_path, capsys):
    assert cli.main(["liberty", "--cells", "dfrtp_4", "--work", str(tmp_path), "--stored", str(tmp_path / "kept")]) == 1
    assert "provenance.json" in capsys.readouterr().err
