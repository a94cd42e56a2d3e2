import math

import numpy as np
import pytest

from flashstart import limits, measure, model, model_bench


def linear_stage(vgs_per_vin=0.0, leak_low_vin=0.0):
    """VGS rising linearly with load; VIN moves VGS by vgs_per_vin and the low end leaks."""
    loads = np.array([0.1e-3, 20e-3])
    vins = np.array([1.45, 1.7, 1.95])
    vgs = np.array([[0.7, 0.9]]) + vgs_per_vin * (vins[:, None] - 1.7)
    leak = np.zeros((3, 2))
    leak[0, :] = leak_low_vin
    return model.PassStage(load_a=loads, vin_v=vins, vgs_v=vgs, gate_leak_a=leak, vout_ref_v=1.2)


def amplifier(offset=1e-3, gain=1000.0, gm=1e-4):
    return model.Amplifier(offset_v=offset, gain=gain, gm_s=gm, gate_ref_v=1.9)


def solve(load, vin, divider=None, amp=None, stage=None):
    return model.output(0.6, load, vin, divider or model.Divider(0.5), amp or amplifier(), stage or linear_stage(),
                        0.5e-3, 1.7)


# loop equation
def test_output_matches_closed_form():
    terms = solve(10e-3, 1.7)
    step = 0.2 * (10e-3 - 0.5e-3) / (20e-3 - 0.1e-3)
    expected = (0.6 - 1e-3 + 1.2 / 1000 - step / 1000) / (0.5 + 1 / 1000)
    assert terms.vout_v == pytest.approx(expected, abs=1e-8)


def test_offset_term_is_offset_over_beta_and_lowers_vout():
    terms = solve(0.5e-3, 1.7, amp=amplifier(offset=1e-3))
    assert terms.offset_v == pytest.approx(-2e-3, rel=1e-9)
    assert terms.ideal_v == pytest.approx(1.2)
    negative = solve(0.5e-3, 1.7, amp=amplifier(offset=-3e-3))
    assert negative.offset_v == pytest.approx(6e-3, rel=1e-9)
    assert negative.vout_v - terms.vout_v == pytest.approx(8e-3, rel=1e-2)


def test_terms_add_up_to_vout():
    terms = solve(10e-3, 1.45, amp=amplifier(gain=300.0), stage=linear_stage(vgs_per_vin=-0.02, leak_low_vin=1e-8))
    parts = terms.ideal_v + terms.offset_v + terms.gain_v + terms.load_v + terms.line_v + terms.leak_v
    assert parts == pytest.approx(terms.vout_v, abs=1e-12)


def test_load_step_lowers_vout():
    amp = amplifier(gain=300.0)
    light = solve(0.5e-3, 1.7, amp=amp)
    heavy = solve(10e-3, 1.7, amp=amp)
    assert heavy.vout_v < light.vout_v
    assert heavy.load_v == pytest.approx(-0.2 * 9.5 / 19.9 / (300 * 0.5), rel=1e-3)


def test_line_term_takes_vgs_at_each_vin_end():
    # VGS falls 20 mV per volt of VIN: the gate needs less swing at high VIN
    stage = linear_stage(vgs_per_vin=-0.02)
    amp = amplifier(gain=300.0)
    low, high = (solve(10e-3, vin, amp=amp, stage=stage) for vin in (1.45, 1.95))
    assert low.line_v == pytest.approx(-0.02 * 0.25 / (300 * 0.5), rel=1e-3)
    assert high.line_v == pytest.approx(0.02 * 0.25 / (300 * 0.5), rel=1e-3)
    assert high.vout_v - low.vout_v == pytest.approx(0.02 * 0.5 / (300 * 0.5), rel=1e-2)


def test_gate_leakage_is_looked_up_by_vin():
    stage = linear_stage(leak_low_vin=1e-8)
    low = solve(0.5e-3, 1.45, amp=amplifier(gm=1e-4), stage=stage)
    middle = solve(0.5e-3, 1.575, amp=amplifier(gm=1e-4), stage=stage)
    high = solve(0.5e-3, 1.95, amp=amplifier(gm=1e-4), stage=stage)
    assert low.leak_v == pytest.approx(-1e-8 / 1e-4 / 0.5, rel=1e-6)
    assert middle.leak_v == pytest.approx(-0.5e-8 / 1e-4 / 0.5, rel=1e-6)
    assert high.leak_v == 0


def test_load_or_vin_outside_table_fails():
    with pytest.raises(model.ModelError):
        solve(30e-3, 1.7)
    with pytest.raises(model.ModelError):
        solve(1e-3, 2.0)
    with pytest.raises(model.ModelError):
        solve(1e-3, 1.4)


def test_unphysical_parameters_fail():
    with pytest.raises(model.ModelError):
        solve(1e-3, 1.7, amp=amplifier(gain=-50.0))
    with pytest.raises(model.ModelError):
        solve(1e-3, 1.7, divider=model.Divider(1.5))
    stage = linear_stage()
    stage.gate_leak_a = stage.gate_leak_a[:2]
    with pytest.raises(model.ModelError):
        solve(1e-3, 1.7, stage=stage)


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


def test_sequencer_limit_of_the_slow_cold_gap():
    # EN to 2% at 10 mA 4.628 us, EN to PG at 0.5 mA 3.197 us
    assert limits.sequencer_limit([4.628 - 3.197]) == 84


def startup(pg_light, settle_heavy, pg_heavy=0.0, settle_light=0.0):
    return {limits.TEST_LOAD: {"t_pg_us": pg_light, "t_settle_us": settle_light},
            limits.SETTLE_LOAD: {"t_pg_us": pg_heavy, "t_settle_us": settle_heavy}}


def test_settle_gap_is_settling_at_10_ma_less_pg_at_the_test_load():
    gaps = limits.settle_gaps({"slow_cold": startup(3.197, 4.628, pg_heavy=4.387, settle_light=4.350)})
    assert gaps["slow_cold"] == pytest.approx(1.431)


def test_worst_case_in_either_order_and_with_samples():
    runs = {"tt": startup(2.5, 3.1), ("slow_cold", 3): startup(3.1, 4.7)}
    assert limits.worst_case(limits.settle_gaps(runs)) == (("slow_cold", 3), pytest.approx(1.6))
    runs = {("slow_cold", 3): startup(3.1, 4.7), "tt": startup(2.5, 3.1)}
    assert limits.worst_case(limits.settle_gaps(runs))[0] == ("slow_cold", 3)
    assert limits.case_name(("slow_cold", 3)) == "slow_cold sample 3"


def test_a_case_without_pg_bounds_no_limit():
    gaps = limits.settle_gaps({"tt": startup(2.5, 3.1), ("slow_cold", 3): None})
    assert list(gaps) == ["tt"]


def test_pg_never_rose_reads_pg_and_en(tmp_path):
    path = tmp_path / "startup.txt"
    rows = [" time vvout gate vpg ven"]
    for k in range(20):
        rows.append(f" {k * 1e-6:e} 1.2 2.0 {1.45 if k > 12 else 0.0:e} {1.8 if k > 2 else 0.0:e}")
    path.write_text("\n".join(rows) + "\n")
    assert not limits.pg_never_rose(str(path))
    path.write_text("\n".join(row.replace("1.450000e+00", "0.000000e+00") for row in rows) + "\n")
    assert limits.pg_never_rose(str(path))
    path.write_text(" time vvout\n 0 1.2\n")
    with pytest.raises(measure.MeasureError):
        limits.pg_never_rose(str(path))


def test_settle_gaps_fail_on_a_missing_load_or_no_runs():
    with pytest.raises(limits.LimitsError):
        limits.settle_gaps({"tt": {limits.SETTLE_LOAD: {"t_pg_us": 1.0, "t_settle_us": 2.0}}})
    with pytest.raises(limits.LimitsError):
        limits.worst_case({})


@pytest.mark.parametrize("order", [1, -1])
def test_guarded_gap_bounds_the_spread_in_either_order(order):
    samples = [1.0, 3.0] * 10
    bound, mean, sigma, factor = limits.guarded_gap([2.5, 0.4][::order], samples[::order])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(np.std(samples, ddof=1))
    assert factor == 3.0
    assert bound == pytest.approx(2.0 + 3.0 * sigma)
    assert limits.sequencer_limit([bound]) == math.floor((9.9 - bound) / 0.1 + 1e-9)


def test_guarded_gap_keeps_a_larger_nominal_gap():
    guard = limits.guarded_gap([9.0], [1.0, 1.1] * 10)
    assert guard[0] == 9.0
    assert limits.guard_source(guard) == "the largest gap seen"
    assert "3 sigma" in limits.guard_source(limits.guarded_gap([0.5], [1.0, 3.0] * 10))


def test_guarded_gap_fails_with_few_samples():
    with pytest.raises(limits.LimitsError):
        limits.guarded_gap([1.0], [1.0, 2.0, 1.5])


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


# the whole circuit from bench dc
DC_TEXT = """title
.include spice/ldo_core.spice
.include benches/board.spice
.param iload=0.0005
vvin vin 0 {vdd}
ven en_src 0 1.8
iload vout 0 {iload}
xdut vin vaux 0 vout vref en pg sink_en sel0 sel1 atest flashstart_ldo
.nodeset v(pg)={vdd}
.control
op
echo "vout = $&vout"
.endc
.end
"""


def bench_text(tmp_path, text=DC_TEXT):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "benches" / "dc.sp").write_text(text)
    return model_bench.bench_deck(str(tmp_path), {"header": "/run/header.spice", "netlist": "/run/cells.spice"})


def test_loop_deck_swaps_the_core_for_the_run_and_sets_load_and_vin(tmp_path):
    deck = model_bench.loop_deck(bench_text(tmp_path), 0.01, 1.45)
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert f".include {tmp_path}/benches/board.spice" in deck
    assert ".param iload=0.01\n" in deck and "ldo_core.spice" not in deck
    assert "vvin vin 0 1.45\n" in deck and ".nodeset v(pg)=1.45" in deck and "{vdd}" not in deck
    assert "print vout" in deck and "set numdgt=12" in deck


def test_loop_deck_fails_without_the_core_include_or_vin_source(tmp_path):
    with pytest.raises(model.ModelError):
        bench_text(tmp_path / "one", "title\n.param iload=0.0005\n.end\n")
    text = bench_text(tmp_path / "two", DC_TEXT.replace("vvin vin 0 {vdd}", "vvin vin 0 1.7"))
    with pytest.raises(model.ModelError):
        model_bench.loop_deck(text, 0.01, 1.45)


def test_opened_deck_opens_the_loop_and_forces_the_nodes(tmp_path):
    deck = model_bench.opened_deck(bench_text(tmp_path), "vforce vout 0 1.2\n", ".control\ntran 1m 1\n.endc")
    assert "atest fb fb_ea ib_bias ib_ea flashstart_ldo_open\n" in deck
    assert "vforce vout 0 1.2\n" in deck and "iload vout" not in deck
    assert "tran 1m 1" in deck and "echo" not in deck
    assert "ven en_src 0 pwl(" in deck


def test_opened_deck_fails_without_the_macro_or_the_load(tmp_path):
    text = bench_text(tmp_path)
    with pytest.raises(model.ModelError):
        model_bench.opened_deck(text.replace(" flashstart_ldo\n", " other_macro\n"), "", ".control\n.endc")
    with pytest.raises(model.ModelError):
        model_bench.opened_deck(text.replace("iload vout 0 {iload}\n", ""), "", ".control\n.endc")


def test_table_vins_hold_both_ends_and_the_corner():
    assert model_bench.table_vins(1.7) == [1.45, 1.7, 1.95]
    assert model_bench.table_vins(1.45) == [1.45, 1.95]
    assert model_bench.table_vins(1.95) == [1.45, 1.95]
    with pytest.raises(model.ModelError):
        model_bench.table_vins(2.2)


def test_line_regulation_per_volt_and_its_sign():
    assert model_bench.line_regulation(1.19887, 1.19963) == pytest.approx(1.52e-3, rel=1e-6)
    assert model_bench.line_regulation(1.19963, 1.19887) == pytest.approx(-1.52e-3, rel=1e-6)


def sweep(vin, node_offset):
    gate = np.linspace(1.3, 3.0, 801)
    return {"gate": gate, "load": 0.02 * np.maximum(gate - (1.5 + 0.02 * (1.7 - vin)), 0) - 1e-5,
            "node": 1e-9 * (gate - 1.3) + node_offset}


def test_stage_tables_take_vgs_at_each_vin_and_leak_from_the_reference():
    # 10 nA more into the gate node at 1.45 V is 10 nA less leakage than at 1.7 V
    sweeps = [sweep(1.45, 1e-8), sweep(1.7, 0.0), sweep(1.95, -2e-9)]
    stage = model_bench.stage_tables(sweeps, [1.45, 1.7, 1.95], 1.7)
    assert stage.vgs(10e-3, 1.7) == pytest.approx(0.8005, abs=1e-4)
    assert stage.vgs(10e-3, 1.45) - stage.vgs(10e-3, 1.95) == pytest.approx(0.01, abs=1e-4)
    assert stage.gate_leak(10e-3, 1.7) == pytest.approx(0.0, abs=1e-15)
    assert stage.gate_leak(10e-3, 1.45) == pytest.approx(-1e-8, rel=1e-3)
    assert stage.gate_leak(10e-3, 1.95) == pytest.approx(2e-9, rel=1e-3)


def test_ramp_drops_the_hold_and_fails_on_a_short_table(tmp_path):
    path = tmp_path / "pass_0.txt"
    rows = [" time gate"] + [f" {t:.6e} {1.3 + t:.6e}" for t in np.linspace(0, 1.05, 526)]
    path.write_text("\n".join(rows) + "\n")
    table = model_bench.ramp(str(path), ["gate"])
    assert table["gate"][0] >= 1.3 + model_bench.HOLD
    path.write_text("\n".join(rows[:60]) + "\n")
    with pytest.raises(model.ModelError):
        model_bench.ramp(str(path), ["gate"])
