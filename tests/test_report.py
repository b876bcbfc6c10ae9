from reflop.characterise import report, results
from reflop.characterise.arcs import ArcTables
from reflop.characterise.pincap import PinCap
from reflop.characterise.results import Characterisation


def stored(tmp_path):
    table = ArcTables("sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", "rising_edge", "non_unate", "",
                      [1e-11, 2e-11], [1e-15, 2e-15], {}, transients=4, jobs=1, cpu_seconds=9.0)
    result = Characterisation("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "x.sp", 1.8675, [table],
                              [PinCap("CLK", 2e-15, 2.1e-15)], True, 10.0, 2, "abc1234")
    results.save(result, tmp_path)


def test_report_names_its_run_and_says_when_signoff_was_not_read(tmp_path):
    stored(tmp_path)
    text = report.markdown(["dfxtp_1"], "tt_025C_1v80", tmp_path, "reflop characterise --cells dfxtp_1")
    assert "commit abc1234" in text
    assert "No signoff report was read" in text
    assert "| CLK | 2.0000 | 2.1000 | 0 |" in text


def test_worst_arc_error_is_picked_in_either_order():
    small = ("arcs", {"name": "c/t/delay/CLK-Q/rise", "status": "pass",
                      "text": "the table gives 100 ps at slew 10 ps; ngspice 101 ps"})
    large = ("arcs", {"name": "c/t/slew/CLK-Q/fall", "status": "pass",
                      "text": "the table gives 50 ps at slew 10 ps; ngspice 52 ps"})
    for items in ([small, large], [large, small]):
        worst, unread = report._worst_arc_error(items)
        assert worst[1] == "c/t/slew/CLK-Q/fall" and unread == []


def test_unreadable_arc_item_is_named_not_skipped():
    garbled = ("arcs", {"name": "c/t/delay/CLK-Q/rise", "status": "pass", "text": "something else"})
    worst, unread = report._worst_arc_error([garbled])
    assert worst is None and unread == ["c/t/delay/CLK-Q/rise"]
