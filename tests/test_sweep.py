from types import SimpleNamespace

import pytest

from benches import bench_in, first_delay_arc

from reflop.characterise import arcs, cell, labels, refinement, runner, sample, sweep
from reflop.characterise.power import EnergyTable, LeakageState

KIT_SLEWS = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9]
KIT_LOADS = [0.0005e-12, 0.00131e-12, 0.00343e-12, 0.00898e-12, 0.0235e-12, 0.0615e-12, 0.1609e-12]


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    bench, work = bench_in(tmp_path_factory, "sdfxtp_2")
    return bench, first_delay_arc(bench), work


# the training grid

def test_training_grid_and_centres_on_the_kit_index():
    training, centres = sweep.split_index(KIT_SLEWS, "slews")
    assert training == [KIT_SLEWS[k] for k in (0, 2, 4, 6)]
    # 0.0316, 0.1677 and 0.8912 ns, none of them on the kit's index
    assert centres == pytest.approx([0.03156645e-9, 0.16772195e-9, 0.8911555e-9])
    assert not set(centres) & set(KIT_SLEWS)


@pytest.mark.parametrize("count", [6, 8])
def test_an_index_not_of_seven_points_is_refused(count):
    with pytest.raises(sweep.SweepError, match=f"{count} points"):
        sweep.split_index([k * 1e-12 for k in range(1, count + 1)], "loads")


def test_reference_slew_is_the_kits():
    assert sweep.reference_slew(KIT_SLEWS) == KIT_SLEWS[2]
    with pytest.raises(sweep.SweepError, match="0.0531329"):
        sweep.reference_slew(KIT_SLEWS[:2] + [0.0532e-9] + KIT_SLEWS[3:])


# the base's extended load index (third review, T1)

def test_extended_loads_by_hand():
    loads = cell.extended_loads(KIT_LOADS, 0.646)
    assert loads[1:-1] == KIT_LOADS
    assert loads[0] == pytest.approx(0.0005e-12 / (2.5 * 1.1))
    assert loads[-1] == pytest.approx(0.1609e-12 * 1.1 / 0.646)


@pytest.mark.parametrize("k", [0.646, 1.0, 2.5])
def test_extended_loads_times_any_k_span_the_kit_loads(k):
    loads = cell.extended_loads(KIT_LOADS, 0.646)
    assert loads[0] * k < KIT_LOADS[0] and loads[-1] * k > KIT_LOADS[-1]


@pytest.mark.parametrize("floor", [0.0, 1.01])
def test_an_output_floor_out_of_range_is_refused(floor):
    with pytest.raises(arcs.ArcError, match="floor"):
        cell.extended_loads(KIT_LOADS, floor)


# labels

def _sample(timing_type, rise, fall):
    reference = {}
    if rise is not None:
        reference["cell_rise"] = rise
    if fall is not None:
        reference["cell_fall"] = fall
    return SimpleNamespace(timing_type=timing_type, reference=reference)


def test_delay_labels_take_the_worst_arc_in_either_order():
    clock = _sample("rising_edge", 300e-12, 320e-12)
    data = _sample("combinational", 310e-12, 290e-12)
    assert labels.delays([clock, data]) == (310e-12, 320e-12)
    assert labels.delays([data, clock]) == (310e-12, 320e-12)


def test_a_clear_arc_is_no_delay_label():
    clock = _sample("rising_edge", 300e-12, 320e-12)
    clear = _sample("clear", None, 900e-12)
    assert labels.delays([clear, clock]) == (300e-12, 320e-12)
    with pytest.raises(labels.LabelError, match="no clock or data arc"):
        labels.delays([clear])


def test_a_missing_edge_fails():
    with pytest.raises(labels.LabelError, match="cell_rise"):
        labels.delays([_sample("rising_edge", None, 320e-12)])


def test_leakage_label_is_the_mean_of_the_states():
    states = [LeakageState("A", {"A": 1}, None, power, 0.0, 0.0) for power in (10e-12, 14e-12, 30e-12)]
    assert labels.leakage(states) == pytest.approx(18e-12)
    with pytest.raises(labels.LabelError):
        labels.leakage([])


def _clock_table(slews):
    return EnergyTable("CLK", "", "", slews, [], [[10e-15 + k * 1e-15] for k in range(len(slews))],
                       [[6e-15 + k * 1e-15] for k in range(len(slews))])


def test_energy_label_is_the_clock_edges_mean_at_the_slew():
    tables = [EnergyTable("Q", "CLK", "", [1e-11], [1e-15], [[1.0]], [[1.0]]), _clock_table([1e-11, 5e-11, 1.5e-9])]
    slew = 5e-11
    # rise 11 fJ and fall 7 fJ at the second slew
    assert labels.energy_of(tables, "CLK", slew) == pytest.approx(9e-15)
    with pytest.raises(labels.LabelError, match="slew"):
        labels.energy_of(tables, "CLK", 2e-11)
    with pytest.raises(labels.LabelError, match="GATE"):
        labels.energy_of(tables, "GATE", slew)


def test_gate_area_of_no_device_fails():
    with pytest.raises(labels.LabelError):
        labels.gate_area(SimpleNamespace(name="empty", devices=[]))


# side states of a variant (third review, T4)

def _stub_measure(monkeypatch, rise_delay):
    """_measure_plans giving each plan a rise delay from its rise side state and the point, and
    the quarter-step runs the same figures."""
    calls = []

    def measure_plans(bench, plans, arc, points, work, kind, step_factor=1.0, progress=None, known=None,
                      also=None):
        calls.append((kind, [plan.side_state for plan in plans], list(points)))
        found = {}
        for k, plan in enumerate(plans):
            rise_side = plan.side_state.split(",")[0].removeprefix("rise ")
            found[k] = {point: {"cell_rise": rise_delay(rise_side, point), "rise_transition": 50e-12,
                                "cell_fall": 300e-12, "fall_transition": 40e-12, "step": 1e-12}
                        for point in points}
        for run in also or ():
            k, slew, load, _ = run
            rise_side = plans[k].side_state.split(",")[0].removeprefix("rise ")
            also[run] = {"cell_rise": rise_delay(rise_side, (slew, load)), "rise_transition": 50e-12,
                         "cell_fall": 300e-12, "fall_transition": 40e-12}
        return found, {"jobs": len(plans), "transients": len(plans) * len(points), "cpu_seconds": 0.0}

    monkeypatch.setattr(arcs, "_measure_plans", measure_plans)
    return calls


def _grid(slews=KIT_SLEWS, loads=KIT_LOADS):
    return sweep.split_index(slews, "slews"), sweep.split_index(loads, "loads")


CHOSEN = "rise D&!SCD&!SCE, fall !D&!SCD&!SCE"


@pytest.mark.parametrize("corner", [0, 3])
def test_a_side_state_planted_slower_at_one_corner_is_run_and_taken(monkeypatch, scan, corner):
    bench, arc, work = scan
    (slews, centre_slews), (loads, centre_loads) = _grid()
    planted = arcs.corner_points(slews, loads)[corner]

    def rise_delay(side, point):
        if side == "!D&SCD&SCE" and point == planted:
            return 340e-12                      # 40 ps past the chosen one at one corner only
        return 300e-12

    calls = _stub_measure(monkeypatch, rise_delay)
    taken = sample.sample_arc(bench, arc, slews, loads, (centre_slews, centre_loads), (slews[1], 5e-15),
                             CHOSEN, work)
    # screened at the four corners only, every side state
    assert calls[0][0] == "screen" and sorted(calls[0][2]) == sorted(arcs.corner_points(slews, loads))
    assert len(calls[0][1]) == 4
    assert taken.run[0] == CHOSEN and [text.split(",")[0] for text in taken.run[1:]] == ["rise !D&SCD&SCE"]
    assert [note["side_state"] for note in taken.side_states if note.get("chosen")] == [CHOSEN]
    # the table takes the slower side state's delay at that corner and the chosen one's elsewhere
    i, j = slews.index(planted[0]), loads.index(planted[1])
    assert taken.values["cell_rise"][i][j] == 340e-12
    assert taken.values["cell_rise"][1][1] == 300e-12
    assert taken.reference["cell_rise"] == 300e-12
    assert len(taken.centres["cell_rise"]) == 3 and len(taken.centres["cell_rise"][0]) == 3


def test_a_side_state_within_the_share_at_the_corners_is_screened_and_not_run(monkeypatch, scan):
    bench, arc, work = scan
    (slews, centre_slews), (loads, centre_loads) = _grid()
    allowed = arcs.SCREEN_SHARE * refinement.bound(300e-12)
    _stub_measure(monkeypatch, lambda side, point: 300e-12 + (0.9 * allowed if side == "!D&SCD&SCE" else 0.0))
    taken = sample.sample_arc(bench, arc, slews, loads, (centre_slews, centre_loads), (slews[1], 5e-15),
                             CHOSEN, work)
    assert taken.run == [CHOSEN]


def test_a_base_side_state_the_variant_lacks_fails(monkeypatch, scan):
    bench, arc, work = scan
    (slews, centre_slews), (loads, centre_loads) = _grid()
    _stub_measure(monkeypatch, lambda side, point: 300e-12)
    with pytest.raises(arcs.ArcError, match="rise D&D"):
        sample.sample_arc(bench, arc, slews, loads, (centre_slews, centre_loads), (slews[1], 5e-15),
                        "rise D&D, fall D", work)


# stored results

def test_base_choices_need_one_chosen_side_state():
    table = SimpleNamespace(related_pin="CLK", pin="Q", timing_type="rising_edge", when="",
                            side_states=[{"side_state": "a", "run": True, "chosen": True}])
    result = SimpleNamespace(cell="x", timing=[table])
    assert sweep.base_choices(result) == {"CLK->Q rising_edge": "a"}
    table.side_states = [{"side_state": "a", "run": True}]
    with pytest.raises(sweep.SweepError, match="no chosen side state"):
        sweep.base_choices(result)


def _failed(**changes):
    data = dict(name="v", cell="c", corner="tt_025C_1v80", index=1, netlist="n.sp", netlist_sha256="0",
                requested={}, effective={}, substitutions=[], status="failed", reason="ngspice error")
    data.update(changes)
    return data


def test_a_failed_variant_reads_back_without_values():
    result = sweep.variant_from(_failed(), "here")
    assert result.status == "failed" and result.labels == {} and result.arcs == []


@pytest.mark.parametrize("changes, message", [
    ({"labels": {"delay_rise": 1e-10}}, "holds values"),
    ({"status": "fine"}, "unknown status"),
    ({"status": "characterised", "labels": {"delay_rise": 1e-10}}, "labels lack"),
    ({"colour": "red"}, "unknown fields colour"),
])
def test_garbled_variant_records_fail(changes, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.variant_from(_failed(**changes), "here")


def test_a_record_lacking_a_field_fails():
    data = _failed()
    del data["netlist"]
    with pytest.raises(sweep.SweepError, match="lacks netlist"):
        sweep.variant_from(data, "here")


def test_a_missing_or_truncated_sweep_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="run reflop sweep first"):
        sweep.load(tmp_path, "tt_025C_1v80")
    path = sweep.sweep_path(tmp_path, "tt_025C_1v80")
    path.parent.mkdir(parents=True)
    path.write_text('{"corner": "tt_025C_1v80", "variants": [')
    with pytest.raises(sweep.SweepError, match="truncated"):
        sweep.load(tmp_path, "tt_025C_1v80")


def test_a_variant_whose_measurement_fails_is_failed_with_its_reason(monkeypatch, tmp_path):
    netlist = tmp_path / "v.sp"
    netlist.write_text("* empty\n")

    def refuse(*_, **__):
        raise arcs.ArcError("step rule not met after 2 reruns")

    monkeypatch.setattr(sweep, "make_bench", refuse)
    task = sweep.Task("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", str(tmp_path), 3, "v", str(netlist),
                      {"output": 2.0}, {"output": 2.0}, [], {})
    result = sweep.measure_variant(task)
    assert (result.status, result.reason, result.labels, result.arcs) == (
        "failed", "step rule not met after 2 reruns", {}, [])
    lines = sweep.summary_lines([result])
    assert lines[0] == "dfxtp_1: 1 variants, 0 characterised, 0 read from the cache, 1 failed"
    assert lines[-1] == "  failed: v: step rule not met after 2 reruns"


# the cache

def test_a_changed_variant_netlist_gives_a_new_key(tmp_path):
    netlist = tmp_path / "variant.sp"
    deck = f'* deck\n.include "{netlist}"\n.end\n'
    netlist.write_text(".subckt v A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    first = runner.job_key(deck)
    netlist.write_text(".subckt v A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15\n.ends\n")
    assert runner.job_key(deck) != first


# variants of the real cells on their stage maps

def _staged(tmp_path_factory, name):
    from reflop.characterise import states
    from reflop.kit.paths import full_name
    from reflop.netlist import stages
    from reflop.netlist.spice import read_subckt

    bench, _ = bench_in(tmp_path_factory, name)
    subckt = read_subckt(bench.netlist, full_name(name))
    return subckt, stages.stage_map(subckt, states.clock_pin(bench.cell), bench.outputs)


def test_gate_area_of_a_dfxtp_1_variant_by_hand(tmp_path_factory):
    from reflop.netlist import variants

    subckt, stage_map = _staged(tmp_path_factory, "dfxtp_1")
    variant = variants.build("dfxtp_1", subckt, stage_map, {"output": 2.0})
    # all 24 devices are 0.15 um long and 12.45 um wide in all; output=2.0 takes X0 from 0.65 to
    # 1.3 um and X4 from 1 to 2 um, 1.65 um more
    assert labels.gate_area(subckt) == pytest.approx(12.45 * 0.15)
    assert labels.gate_area(variant.subckt) == pytest.approx((12.45 + 1.65) * 0.15)
    assert variant.name == "sky130_fd_sc_hd__dfxtp_1__c100_m100_s100_o200"


def test_slave_0_8_on_dfrtp_4_builds_s100_and_warns(tmp_path_factory):
    from reflop.netlist import variants

    subckt, stage_map = _staged(tmp_path_factory, "dfrtp_4")
    with pytest.warns(variants.ScaleCancelled, match="slave=0.8"):
        variant = variants.build("dfrtp_4", subckt, stage_map, {"clkbuf": 1.4, "slave": 0.8})
    assert "_s100_" in variant.name and variant.name.startswith("sky130_fd_sc_hd__dfrtp_4__c140_")


def test_a_slave_scale_on_the_latch_is_refused(tmp_path_factory):
    from reflop.netlist import variants

    subckt, stage_map = _staged(tmp_path_factory, "dlxtp_1")
    with pytest.raises(variants.VariantError, match="no stage 'slave'.*clkbuf, master, output"):
        variants.build("dlxtp_1", subckt, stage_map, {"slave": 1.2})


def test_the_written_tables_keep_the_kit_load_range():
    loads = cell.extended_loads(KIT_LOADS, 0.646)
    loads = sorted(loads + [(KIT_LOADS[0] + KIT_LOADS[1]) / 2, (loads[-2] + loads[-1]) / 2])
    values = {"cell_rise": [[float(j) for j in range(len(loads))], [10.0 + j for j in range(len(loads))]]}
    tables = arcs.ArcTables("c", "Q", "CLK", "rising_edge", "positive_unate", "", [1e-11, 1e-9], loads, values)
    kept = arcs.within_loads(tables, KIT_LOADS[0], KIT_LOADS[-1])
    # the refined point between the kit's first two loads stays; both extensions and the point
    # refinement put beyond the kit's last load go
    assert kept.index_2 == sorted(KIT_LOADS + [(KIT_LOADS[0] + KIT_LOADS[1]) / 2])
    assert kept.values["cell_rise"][1] == [10.0 + j for j in range(1, 9)]
    assert tables.index_2 == loads
    with pytest.raises(arcs.ArcError, match="fewer than two loads"):
        arcs.within_loads(tables, KIT_LOADS[0], KIT_LOADS[0])


def test_a_variant_that_fails_after_its_arcs_keeps_none_of_them(monkeypatch, tmp_path):
    netlist = tmp_path / "v.sp"
    netlist.write_text("* empty\n")
    arc = SimpleNamespace(is_delay=True, related_pin="CLK", pin="Q", timing_type="rising_edge", when="")
    bench = SimpleNamespace(cell=SimpleNamespace(arcs=[arc]), inputs=["CLK"], header=SimpleNamespace(cap_scale=1e-12))
    monkeypatch.setattr(sweep, "make_bench", lambda *_, **__: bench)
    monkeypatch.setattr(sweep, "grid_of", lambda *_: (KIT_SLEWS, KIT_LOADS))
    monkeypatch.setattr(sample, "sample_arc", lambda *_, **__: SimpleNamespace(reference={"cell_rise": 1e-10}))

    def refuse(*_, **__):
        raise arcs.ArcError("pin CLK: no quiet state")

    monkeypatch.setattr(sweep.pincap, "measure_pin", refuse)
    task = sweep.Task("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", str(tmp_path), 3, "v", str(netlist),
                      {}, {}, [], {"CLK->Q rising_edge": "side"})
    result = sweep.measure_variant(task)
    assert (result.status, result.reason, result.arcs, result.labels) == ("failed", "pin CLK: no quiet state", [], {})


def test_the_base_is_read_where_todays_code_made_it(monkeypatch, tmp_path):
    from reflop.characterise import results, stored

    made = []
    monkeypatch.setattr(sweep, "characterise", lambda *args, **kwargs: made.append(args) or "new")
    base = results.Characterisation("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "n.sp", 1.0, [], [], True, 1.0, 1,
                                    "abc", [], [], sources=stored.sources_digest())
    results.save(base, tmp_path)
    assert sweep.unmodified("dfxtp_1", "tt_025C_1v80", tmp_path, False, lambda *_: None).commit == "abc"
    # other code, or a grid left unchecked, is characterised again
    for changes in ({"sources": "0" * 64}, {"refined": False}):
        results.save(results.Characterisation(**dict(vars(base), **changes)), tmp_path)
        assert sweep.unmodified("dfxtp_1", "tt_025C_1v80", tmp_path, False, lambda *_: None) == "new"
    assert len(made) == 2


# the pinned draw

def test_the_pinned_draw_moves_each_stages_least_and_greatest_to_the_ends_in_either_order():
    floors = {"clkbuf": 1.0, "output": 0.65}
    drawn = [{"clkbuf": 1.2, "output": 2.3}, {"clkbuf": 2.2, "output": 0.8}, {"clkbuf": 1.6, "output": 1.4}]
    for order in (drawn, drawn[::-1]):
        found = sweep.pinned(order, floors)
        by_middle = {round(item["clkbuf"], 6): item for item in found}
        assert set(by_middle) == {1.0, 2.5, 1.6}
        assert by_middle[1.0]["output"] == 2.5
        assert by_middle[2.5]["output"] == 0.65
        assert by_middle[1.6] == {"clkbuf": 1.6, "output": 1.4}
    # the draws given are left as they were
    assert drawn[0] == {"clkbuf": 1.2, "output": 2.3}


def test_a_single_draw_is_not_pinned_and_an_unknown_draw_is_refused():
    assert sweep.pinned([{"clkbuf": 1.3}], {"clkbuf": 1.0}) == [{"clkbuf": 1.3}]
    with pytest.raises(sweep.SweepError, match="draw 'wide' is none of pinned, plain"):
        sweep.drawn("dfxtp_1", {"clkbuf": 1.0}, 4, 7, "wide")


def test_the_pinned_draw_keeps_the_plain_draws_inner_strata():
    floors = {"clkbuf": 1.0, "master": 1.0, "slave": 1.0, "output": 0.6461538461538461}
    plain = sweep.drawn("dfxtp_1", floors, 12, 7, "plain")
    pinned = sweep.drawn("dfxtp_1", floors, 12, 7, "pinned")
    for stage in floors:
        values = sorted(item[stage] for item in pinned)
        assert values[0] == floors[stage] and values[-1] == 2.5
        assert values[1:-1] == sorted(item[stage] for item in plain)[1:-1]
