import re

import pytest

from reflop.kit import models
from reflop.kit.paths import KitError, models_path
from reflop.characterise import arcs, runner, stimulus
from tests.benches import bench_in, first_delay_arc


def test_section_leaves_out_only_the_legacy_models(tmp_path):
    text = models.write_section("tt", tmp_path).read_text()
    assert "all.spice" not in "".join(line for line in text.splitlines() if line.startswith(".include"))
    assert "continuous/models_fet.spice" in text
    assert "special_nfet_01v8__tt.pm3.spice" in text
    assert ".param mismatch_factor=1" in text


def test_missing_section_and_unknown_layout_fail(tmp_path):
    with pytest.raises(KitError, match="no section nokit"):
        models.write_section("nokit", tmp_path)
    library = tmp_path / "plain.lib.spice"
    (tmp_path / "fets.spice").write_text("* fets\n")
    library.write_text(".lib tt\n.include fets.spice\n.endl tt\n")
    with pytest.raises(KitError, match="names none of"):
        models.write_section("tt", tmp_path, library)
    library.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(KitError, match="no .endl"):
        models.write_section("tt", tmp_path, library)


def test_a_device_the_section_lacks_fails(tmp_path):
    section = models.write_section("tt", tmp_path)
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "X1 a b a b sky130_fd_pr__nfet_nokit w=0.42 l=0.15\n.ends\n")
    with pytest.raises(KitError, match="sky130_fd_pr__nfet_nokit"):
        models.check_devices(section, netlist)


def test_trimmed_section_measures_what_the_whole_library_does(tmp_path_factory):
    """One dfxtp_1 point through both model sets: the measured values must be the same."""
    bench, work = bench_in(tmp_path_factory, "dfxtp_1")
    arc = first_delay_arc(bench)
    plan = stimulus.plan_arc(bench, arc)
    deck, expect = arcs.arc_deck(bench, plan, arc, [(53.1329e-12, 5e-15, 1e-12)])
    whole = re.sub(r'^\.include "[^"]*sky130_tt\.spice"$', f'.lib "{models_path()}" tt', deck, flags=re.M)
    assert whole != deck
    trimmed, _, _ = runner.run_deck(deck, work / "trimmed", expect)
    full, _, _ = runner.run_deck(whole, work / "whole", expect)
    assert trimmed == full


@pytest.mark.parametrize("section", ["tt", "ss", "ff", "sf", "fs"])
def test_each_section_takes_its_own_corner_files(tmp_path, section):
    """The special devices come from the corner's own model files, never another corner's."""
    text = models.write_section(section, tmp_path).read_text()
    special = [line for line in text.splitlines() if line.startswith(".include") and "special_" in line]
    assert special
    for line in special:
        assert f"__{section}.pm3" in line or ".corner." in line, line
    assert f"parameters_fet_{section}.spice" in text
