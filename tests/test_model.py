import numpy as np
import pytest

from flashstart import limits, measure, model, model_bench


def linear_stage(vgs_per_vds=0.0, leak=0.0):
    loads = np.array([0.1e-3, 20e-3])
    return model.PassStage(
        load_a=loads, vgs_v=np.array([0.7, 0.9]), gate_leak_a=np.full(2, leak),
        vgs_per_vds=np.full(2, vgs_per_vds), vin_ref_v=1.7, vout_ref_v=1.2)


def amplifier(offset=1e-3, gain=1000.0, gm=1e-4):
    return model.Amplifier(offset_v=offset, gain=gain, gm_s=gm, gate_ref_v=1.9)


# loop equation
def test_output_matches_closed_form():
    stage = linear_stage()
    terms = model.output(0.6, 10e-3, 1.7, model.Divider(0.5), amplifier(), stage)
    step = 0.2 * (10e-3 - 0.5e-3) / (20e-3 - 0.1e-3)
    expected = (0.6 - 1e-3 + 1.2 / 1000 - step / 1000) / (0.5 + 1 / 1000)
    assert terms.vout_v == pytest.approx(expected, abs=1e-8)


def test_offset_term_is_offset_over_beta_and_lowers_vout():
    terms = model.output(0.6, 0.5e-3, 1.7, model.Divider(0.5), amplifier(offset=1e-3), linear_stage())
    assert terms.offset_v == pytest.approx(-2e-3, rel=1e-9)
    assert terms.ideal_v == pytest.approx(1.2)


def test_terms_add_up_to_vout():
    terms = model.output(0.6, 10e-3, 1.95, model.Divider(0.5), amplifier(gain=300.0),
                         linear_stage(vgs_per_vds=-0.01, leak=1e-9))
    parts = terms.ideal_v + terms.offset_v + terms.gain_v + terms.load_v + terms.line_v + terms.leak_v
    assert parts == pytest.approx(terms.vout_v, abs=1e-12)


def test_load_step_lowers_vout_and_higher_vin_raises_it():
    divider, amp = model.Divider(0.5), amplifier(gain=300.0)
    light = model.output(0.6, 0.5e-3, 1.7, divider, amp, linear_stage(-0.01))
    heavy = model.output(0.6, 10e-3, 1.7, divider, amp, linear_stage(-0.01))
    high_line = model.output(0.6, 10e-3, 1.95, divider, amp, linear_stage(-0.01))
    assert heavy.vout_v < light.vout_v
    assert heavy.load_v == pytest.approx(-0.2 * 9.5 / 19.9 / (300 * 0.5), rel=1e-3)
    assert high_line.line_v > 0


def test_gate_leakage_needs_more_fb_drive():
    terms = model.output(0.6, 0.5e-3, 1.7, model.Divider(0.5), amplifier(gm=1e-4), linear_stage(leak=1e-8))
    assert terms.leak_v == pytest.approx(-1e-8 / 1e-4 / 0.5, rel=1e-6)


def test_load_outside_table_fails():
    with pytest.raises(model.ModelError):
        model.output(0.6, 30e-3, 1.7, model.Divider(0.5), amplifier(), linear_stage())


def test_unphysical_parameters_fail():
    with pytest.raises(model.ModelError):
        model.output(0.6, 1e-3, 1.7, model.Divider(0.5), amplifier(gain=-50.0), linear_stage())
    with pytest.raises(model.ModelError):
        model.output(0.6, 1e-3, 1.7, model.Divider(1.5), amplifier(), linear_stage())


# bench parsing
def test_echoed_reads_one_line_and_fails_on_none_or_two():
    assert model_bench.echoed("beta = 0.5\nvout = 1.2\n", "vout") == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        model_bench.echoed("beta = 0.5\n", "vout")
    with pytest.raises(measure.MeasureError):
        model_bench.echoed("vout = 1.2\nvout = 1.3\n", "vout")


def test_falling_zero_of_a_line():
    fb = 0.6 + np.array([-2, -1, 0, 1, 2]) * 1e-3
    current = -1e-4 * (fb - 0.6005)
    zero, slope = model_bench.falling_zero(fb, current)
    assert zero == pytest.approx(0.6005, abs=1e-9)
    assert slope == pytest.approx(-1e-4, rel=1e-6)


def test_falling_zero_fails_on_rising_current():
    fb = 0.6 + np.array([-2, -1, 0, 1, 2]) * 1e-3
    with pytest.raises(model.ModelError):
        model_bench.falling_zero(fb, 1e-4 * (fb - 0.6005))


def test_rising_inverse_reads_gate_and_rejects_a_falling_sweep():
    gate = np.linspace(1.5, 2.5, 101)
    current = 0.02 * (gate - 1.5)
    loads = np.array([1e-3, 10e-3])
    assert model_bench.rising_inverse(current, gate, loads) == pytest.approx([1.55, 2.0])
    with pytest.raises(model.ModelError):
        model_bench.rising_inverse(current[::-1], gate, loads)


def test_missing_corner_environment_fails(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_VAUX", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_ILOAD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


# tester limits
def test_sequencer_limit_takes_the_largest_gap_in_either_order():
    assert limits.sequencer_limit([0.29, 0.40]) == 95
    assert limits.sequencer_limit([0.40, 0.29]) == 95
    assert limits.sequencer_limit([0.0]) == 99


def test_sequencer_limit_fails_without_gaps_or_on_negative_gap():
    with pytest.raises(limits.LimitsError):
        limits.sequencer_limit([])
    with pytest.raises(limits.LimitsError):
        limits.sequencer_limit([-0.1, -0.2])


def test_vout_window_narrows_both_sides():
    low, high = limits.vout_window(0.5, 0.3, accuracy_mv=2.0)
    assert low == pytest.approx(1.1788)
    assert high == pytest.approx(1.2212)
    with pytest.raises(limits.LimitsError):
        limits.vout_window(-0.5, 0.3)


def test_read_figures_once_fails_on_missing_garbled_or_repeated(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: ngspice pass\nerror_mv = 0.0012\noffset_mv = 1.5x\nbeta = 0.5\nbeta = 0.5\n")
    assert measure.read_figures(path, ["error_mv"], once=True) == {"error_mv": pytest.approx(0.0012)}
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["offset_mv"], once=True)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["beta"], once=True)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["gain_db"], once=True)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(tmp_path / "absent.log", ["error_mv"], once=True)


# the whole circuit from bench dc's deck
def test_loop_deck_swaps_the_core_for_the_run_and_sets_the_load(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dc.sp").write_text(
        "title\n.include spice/ldo_core.spice\n.include benches/board.spice\n.param iload=0.0005\n.end\n")
    corner = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    deck = model_bench.loop_deck(str(tmp_path), corner, 0.01)
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert f".include {tmp_path}/benches/board.spice" in deck
    assert ".param iload=0.01\n" in deck and "ldo_core.spice" not in deck


def test_loop_deck_fails_without_the_core_include(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dc.sp").write_text("title\n.param iload=0.0005\n.end\n")
    with pytest.raises(model.ModelError):
        model_bench.loop_deck(str(tmp_path), {"header": "h", "netlist": "n"}, 0.01)
