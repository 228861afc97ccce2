# KOMRA model tests

import math
import pathlib

import numpy as np
import pytest

from komra import model, model_bench, model_fit
from komra.netlist import read_subcircuits, spice_number
from komra.raw import read_raw

KT290 = 4 * model.BOLTZMANN * 290.0

# Hand-solved shunt-shunt half circuit
GM = 0.1
RC = 100.0
RF = 500.0
RS = model.SOURCE_OHM
GF = 1 / RF
G_IN = 1 / RS + GF
G_COL = 1 / RC + GF
DETERMINANT = G_IN * G_COL + GF * (GM - GF)
VOLTAGE_GAIN = (GF - GM) / G_COL
INPUT_OHM = RF / (1 - VOLTAGE_GAIN)


def ideal_device(gm, ic=0.0, ib=0.0):
    return model.HybridPi(gm=gm, rpi=1e12, cpi=0.0, cmu=0.0, cmux=0.0, rb=1e-6, re=1e-6, ro=1e15, ic=ic, ib=ib)


def open_branch():
    return model.Branch(g=1e-15, noisy=False)


def ideal_stage(collector_farad=0.0, noisy_feedback=False):
    wiring = np.zeros((len(model.WIRED), len(model.WIRED)))
    wiring[model.WIRED.index("col"), model.WIRED.index("col")] = collector_farad
    return model.Stage(
        pair=ideal_device(GM),
        follower=ideal_device(1e3),
        emitter=model.Branch(g=1e6, noisy=False),
        load=model.Branch(g=1 / RC, noisy=False),
        feedback=model.Branch(g=GF, noisy=noisy_feedback),
        leg_collector=open_branch(),
        switch=open_branch(),
        leg_input=open_branch(),
        sense=open_branch(),
        clamp=open_branch(),
        sink=open_branch(),
        sink_current=0.0,
        wiring=wiring,
        kelvin=290.0,
    )


# Small signal


def test_gain_of_the_ideal_half_circuit():
    print("shunt-shunt half circuit: gain by hand", 2 * VOLTAGE_GAIN * INPUT_OHM / (INPUT_OHM + RS))
    gain = model.transducer_gain(ideal_stage(), [1e6])[0]
    expected = 2 * VOLTAGE_GAIN * INPUT_OHM / (INPUT_OHM + RS)
    assert gain.real < 0, "the half circuit from base to the opposite output inverts"
    assert gain.real == pytest.approx(expected, rel=1e-4)


def test_input_match_of_the_ideal_half_circuit():
    reflection = model.s11(ideal_stage(), [1e6])[0]
    assert reflection.real == pytest.approx((INPUT_OHM - RS) / (INPUT_OHM + RS), rel=1e-3)


def test_pole_of_the_collector_capacitance():
    farad = 1e-12
    pole_hz = (G_IN * G_COL + GF * (GM - GF)) / (G_IN * farad) / (2 * math.pi)
    print(f"collector pole by hand at {pole_hz / 1e9:.4f} GHz")
    low, at_pole, twice = np.abs(model.transducer_gain(ideal_stage(farad), [1e6, pole_hz, 2 * pole_hz]))
    assert at_pole / low == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert twice / low == pytest.approx(1 / math.sqrt(5), rel=1e-3)


def test_group_delay_of_a_single_pole():
    pole = 3e9
    frequency = np.linspace(1e8, 1e10, 200)
    gain = 1 / (1 + 1j * frequency / pole)
    expected = (1 / (2 * math.pi * pole)) / (1 + (frequency / pole) ** 2)
    assert model.group_delay(frequency, gain)[50:150] == pytest.approx(expected[50:150], rel=1e-3)


def test_noise_figure_of_the_feedback_resistor_alone():
    factor = 1 + (G_IN + GM - GF) ** 2 * GF * RS / (GM - GF) ** 2
    print(f"noise figure by hand {10 * math.log10(factor):.4f} dB")
    assert model.noise_figure(ideal_stage(noisy_feedback=True), [1e9])[0] == pytest.approx(10 * math.log10(factor), rel=1e-3)


def test_noiseless_stage_has_no_noise_figure():
    assert model.noise_figure(ideal_stage(), [1e9])[0] == pytest.approx(0.0, abs=1e-6)


def test_device_admittance_at_low_frequency():
    device = model.HybridPi(gm=0.1, rpi=1000.0, cpi=0.0, cmu=0.0, cmux=0.0, rb=100.0, re=1e-9, ro=1e12)
    y = model.device_y(device, [1e3])[0]
    assert y[0, 0].real == pytest.approx(1 / 1100, rel=1e-6)
    assert y[1, 0].real == pytest.approx(0.1 * 1000 / 1100, rel=1e-6)
    assert abs(y[0, 1]) < 1e-9


# Fits

KNOWN = model.HybridPi(gm=0.12, rpi=6000.0, cpi=90e-15, cmu=18e-15, cmux=12e-15, rb=5.5, re=1.8, ro=5e4, ccs=12e-15, ic=3.6e-3, ib=4.6e-6)
AXIS = np.logspace(8, 11, 61)


def test_hybrid_pi_fit_recovers_its_parameters():
    fitted = model_fit.fit_hybrid_pi(AXIS, model.device_y(KNOWN, AXIS), gm=KNOWN.gm, ic=KNOWN.ic, ib=KNOWN.ib)
    for name in ("rpi", "cpi", "cmu", "cmux", "rb", "re", "ccs"):
        print(f"fitted {name} {getattr(fitted, name):.4g} against {getattr(KNOWN, name):.4g}")
        assert getattr(fitted, name) == pytest.approx(getattr(KNOWN, name), rel=0.02)


def test_hybrid_pi_fit_refuses_garbled_admittances():
    y = model.device_y(KNOWN, AXIS)
    y[10, 0, 0] = np.nan
    with pytest.raises(ValueError):
        model_fit.fit_hybrid_pi(AXIS, y, gm=KNOWN.gm, ic=KNOWN.ic, ib=KNOWN.ib)
    with pytest.raises(ValueError):
        model_fit.fit_hybrid_pi(AXIS, model.device_y(KNOWN, AXIS)[:, :1, :1], gm=KNOWN.gm, ic=KNOWN.ic, ib=KNOWN.ib)
    with pytest.raises(ValueError):
        model_fit.fit_hybrid_pi(AXIS, model.device_y(KNOWN, AXIS), gm=0.0, ic=KNOWN.ic, ib=KNOWN.ib)


def test_hybrid_pi_fit_refuses_what_it_cannot_explain():
    y = model.device_y(KNOWN, AXIS)
    y[:, 1, 0] *= 1 + 0.5 * np.sin(AXIS / 1e9)
    with pytest.raises(ArithmeticError):
        model_fit.fit_hybrid_pi(AXIS, y, gm=KNOWN.gm, ic=KNOWN.ic, ib=KNOWN.ib)


def pi_admittance(branch, frequency):
    matrix = np.zeros((frequency.size, 2, 2), dtype=complex)
    model.stamp_branch(matrix, 2 * np.pi * frequency, branch, 0, 1)
    return matrix


@pytest.mark.parametrize("first, second", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_branch_fit_keeps_each_end(first, second):
    known = model.Branch(g=1 / 461.0, c=0.3e-15, c1=first, c2=second)
    fitted = model_fit.fit_branch(AXIS, pi_admittance(known, AXIS))
    assert 1 / fitted.g == pytest.approx(461.0, rel=1e-9)
    assert (fitted.c, fitted.c1, fitted.c2) == pytest.approx((0.3e-15, first, second), rel=1e-6)


def test_shunt_fit():
    y = 1 / 135.0 + 1j * 2 * np.pi * AXIS * 2e-15
    fitted = model_fit.shunt(AXIS, y)
    assert (1 / fitted.g, fitted.c) == pytest.approx((135.0, 2e-15), rel=1e-9)
    with pytest.raises(ValueError):
        model_fit.shunt(AXIS[::-1], y)


def test_diode_fit_and_its_refusals():
    vbe = np.linspace(0.5, 1.0, 101)
    current = 1e-16 * np.exp(vbe / 0.03)
    junction = model_fit.fit_diode(vbe, current)
    assert (junction.saturation, junction.thermal) == pytest.approx((1e-16, 0.03), rel=1e-6)
    with pytest.raises(ValueError):
        model_fit.fit_diode(vbe, np.full(vbe.size, 1e-9))


# Large signal

PAIR = model.Junction(saturation=1e-15, thermal=0.0259, beta=1e6)


def open_loop_pair(**changes):
    values = dict(
        pair=PAIR,
        follower=model.Junction(saturation=1e-15, thermal=0.0259, beta=1e6),
        clamp=model.Junction(saturation=1e-40, thermal=0.0259, beta=np.inf),
        pair_base_ohm=1e-6,
        pair_emitter_ohm=1e-6,
        follower_base_ohm=1e-6,
        follower_emitter_ohm=1e-6,
        load_ohm=135.0,
        feedback_ohm=1e12,
        sense_ohm=1e12,
        tail_current=7e-3,
        sink_current=3e-3,
        vcc=2.5,
        vcmi=2.0,
    )
    values.update(changes)
    return model.LargeSignal(**values)


@pytest.mark.parametrize("pins", [0.02, -0.05])
def test_pair_splits_its_tail_by_tanh(pins):
    x = model.solve_dc(open_loop_pair(), pins=pins)
    currents = PAIR.current(x[6:8])
    assert (currents[0] - currents[1]) / currents.sum() == pytest.approx(math.tanh(pins / (2 * PAIR.thermal)), rel=1e-6)
    assert currents.sum() == pytest.approx(7e-3, rel=1e-6)


def test_solve_refuses_two_drives():
    with pytest.raises(ValueError):
        model.solve_dc(open_loop_pair(), drive=0.1, pins=0.1)


# A shift inside the pair reaches the collector through gm alone, and the pins also through RF
PAIR_GM = 7e-3 / 2 / PAIR.thermal
SHIFT_TO_PINS = PAIR_GM / (PAIR_GM - 1 / 500.0)


def test_offset_of_a_shift_in_each_pair_base():
    sensitivity = model.offset_sensitivity(open_loop_pair(feedback_ohm=500.0))
    print("offset sensitivities", sensitivity)
    assert sensitivity[("pair", 0)] == pytest.approx(SHIFT_TO_PINS, rel=1e-4)
    assert sensitivity[("pair", 1)] == pytest.approx(-SHIFT_TO_PINS, rel=1e-4)
    assert sensitivity[("follower", 0)] == pytest.approx(-sensitivity[("follower", 1)], rel=1e-3)
    assert 0 < abs(sensitivity[("follower", 0)]) < 0.5


def test_offset_sigma_of_the_pair_alone():
    spreads = {"pair": 3e-3, "follower": 0.0, "load": 0.0}
    counts = {"pair": 16, "follower": 12, "load": 1}
    sigma = model.offset_sigma(open_loop_pair(feedback_ohm=500.0), spreads, counts)
    assert sigma == pytest.approx(3e-3 * math.sqrt(2 / 16) * SHIFT_TO_PINS, rel=1e-4)
    draws = model.offset_draws(open_loop_pair(feedback_ohm=500.0), spreads, counts, draws=4000, seed=1)
    assert np.std(draws) == pytest.approx(sigma, rel=0.05)


def test_available_amplitude():
    assert model.available_amplitude(0.0) == pytest.approx(0.894427, rel=1e-5)
    assert model.available_amplitude(-10.0) == pytest.approx(0.282843, rel=1e-5)


def test_compression_falls_and_keeps_the_small_signal_gain():
    dbm = np.arange(-50.0, 10.0, 2.0)
    gain = model.compression(open_loop_pair(feedback_ohm=500.0), 16.0, dbm)
    assert gain[0] == pytest.approx(16.0, abs=0.01)
    assert np.all(np.diff(gain) <= 1e-6)
    assert gain[-1] < 10.0


@pytest.mark.parametrize("knee", [-12.0, -3.0])
def test_one_db_point(knee):
    dbm = np.arange(-30.0, 5.0, 1.0)
    gain = 10.0 - 0.5 * np.maximum(dbm - knee, 0.0)
    assert model.one_db_point(dbm, gain) == pytest.approx(knee + 2.0)
    with pytest.raises(ValueError):
        model.one_db_point(dbm, np.full(dbm.size, 10.0))


def test_parameters_survive_a_round_trip():
    stage = ideal_stage(1e-12)
    circuit = open_loop_pair()
    again_stage, again_circuit = model.from_dict(model.to_dict(stage, circuit))
    assert model.transducer_gain(again_stage, [1e9]) == pytest.approx(model.transducer_gain(stage, [1e9]))
    assert again_circuit == circuit


# Bench inputs

NETLIST = """* two blocks
.subckt komra_core inp inn colp coln tail hg vcc gnd
XQP1 coln inp ep1 gnd npn13G2 Nx=1 ; pair
XR1 vcc coln gnd rppd w=8u l=3.9u
Cw0 coln colp 10f
Cw1 inp colp 1e-15
Cw2 inp coln 1f
.ends komra_core
"""


def test_netlist_reader():
    cells = read_subcircuits(NETLIST)
    core = cells["komra_core"]
    assert [element.name for element in core.instances] == ["xqp1", "xr1"]
    assert core.instances[0].nodes == ["coln", "inp", "ep1", "gnd"]
    assert core.instances[1].parameters == {"w": "8u", "l": "3.9u"}
    assert [element.parameters["c"] for element in core.capacitors] == pytest.approx([10e-15, 1e-15, 1e-15])
    assert spice_number("3.3u") == pytest.approx(3.3e-6)
    assert spice_number("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends komra_core\n", ""),
    NETLIST.replace("Cw2 inp coln 1f", "Cw2 inp coln"),
    NETLIST.replace("Cw2 inp coln 1f", "Rw2 inp coln 10"),
    NETLIST.replace("10f", "ten"),
])
def test_netlist_reader_refuses_garbled_netlists(text):
    with pytest.raises(ValueError):
        read_subcircuits(text)


def test_wire_capacitance_across_and_along_the_sides():
    capacitors = [(["coln", "colp"], 10e-15), (["inp", "colp"], 1e-15), (["inp", "coln"], 2e-15), (["outn", "vcc"], 3e-15)]
    matrix = model_bench.wiring_matrix(capacitors)
    index = model.WIRED.index
    assert matrix[index("col"), index("col")] == pytest.approx(20e-15 + 1e-15 + 2e-15)
    assert matrix[index("in"), index("col")] == pytest.approx(1e-15 - 2e-15)
    assert matrix[index("out"), index("out")] == pytest.approx(1.5e-15)


def test_roles_of_the_devices():
    placed = model_bench.Placed("komra_core", "x1", "rppd", ["coln", "inp", "gnd"], {})
    assert model_bench.device_role(placed) == "feedback"
    placed = model_bench.Placed("komra_core", "x2", "rppd", ["colp", "inn", "gnd"], {})
    assert model_bench.device_role(placed) == "mirror"
    placed = model_bench.Placed("komra_core", "x3", "rppd", ["coln", "xcore.odd", "gnd"], {})
    with pytest.raises(model_bench.BenchError):
        model_bench.device_role(placed)


@pytest.mark.parametrize("nets", [["xcore.ep3", "xcore.en3"], ["xcore.en3", "xcore.ep3"]])
def test_peaking_capacitor_in_either_order(nets):
    assert model_bench.device_role(model_bench.Placed("komra_core", "x4", "cap_cmim", nets, {})) == "peaking"


def test_peaking_capacitor_across_two_instance_pairs_is_refused():
    with pytest.raises(model_bench.BenchError):
        model_bench.device_role(model_bench.Placed("komra_core", "x5", "cap_cmim", ["xcore.ep3", "xcore.en4"], {}))


def test_raw_reader_refuses_a_cut_file(tmp_path):
    path = tmp_path / "cut.raw"
    header = "Title: t\nPlotname: op\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n"
    path.write_bytes(header.encode() + np.array([1.0, 2.0]).tobytes())
    assert read_raw(path)[0]["v(b)"][0] == pytest.approx(2.0)
    path.write_bytes(header.encode() + np.array([1.0]).tobytes())
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(OSError):
        read_raw(tmp_path / "missing.raw")


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_fails_on_a_missing_fixture_current():
    fixture = model_bench.Fixture("load", "hg", model_bench.Placed("komra_core", "x1", "rppd", ["vcc", "coln", "gnd"], {}), ["vcc", "coln", "gnd"], [2.5, 2.0, 0.0])
    frequency = np.array([1e9, 2e9, 3e9])
    plot = {"frequency": frequency.astype(complex)}
    with pytest.raises(model_bench.BenchError):
        model_bench.fixture_y([fixture], [plot, plot], {"i(vf0_0)": np.array([0.0])})


def test_neutralizer_stamps_as_the_two_crossed_capacitors():
    print("neutralizer against the same capacitors folded as wiring")
    farad = 5e-15
    frequency = [1e9, 1e10]
    with_neutralizer = ideal_stage()
    with_neutralizer.neutralizer = model.Branch(g=0.0, c=farad, noisy=False)
    as_wiring = ideal_stage()
    as_wiring.wiring = model_bench.wiring_matrix([(["coln", "inn"], farad), (["colp", "inp"], farad)])
    assert model.node_matrix(with_neutralizer, frequency) == pytest.approx(model.node_matrix(as_wiring, frequency))

    # Check the sign: ends that swing in antiphase on the two sides draw no current
    difference = model.node_matrix(with_neutralizer, frequency) - model.node_matrix(ideal_stage(), frequency)
    col, base = model.INDEX["col"], model.INDEX["in"]
    swing = np.zeros(len(model.NODES))
    swing[col], swing[base] = 1.0, -1.0
    assert np.abs(difference @ swing).max() == pytest.approx(0.0, abs=1e-18)
    swing[base] = 1.0
    assert (difference @ swing)[1, col] == pytest.approx(2j * 2 * math.pi * 1e10 * farad)


def test_neutralizer_moves_the_gain_and_survives_a_round_trip():
    stage = ideal_stage(1e-12)
    stage.neutralizer = model.Branch(g=0.0, c=50e-15, c1=1e-15, c2=2e-15, noisy=False)
    assert abs(model.transducer_gain(stage, [5e9])[0]) != pytest.approx(abs(model.transducer_gain(ideal_stage(1e-12), [5e9])[0]), rel=1e-3)
    again, _ = model.from_dict(model.to_dict(stage, open_loop_pair()))
    assert again.neutralizer == stage.neutralizer
    assert model.transducer_gain(again, [5e9]) == pytest.approx(model.transducer_gain(stage, [5e9]))


@pytest.mark.parametrize("nets, role", [
    (["coln", "inn"], "neutralizer"), (["inn", "coln"], "neutralizer"), (["colp", "inp"], "mirror"), (["inp", "colp"], "mirror"),
])
def test_roles_of_the_neutralizing_capacitors(nets, role):
    assert model_bench.device_role(model_bench.Placed("komra_core", "x6", "cap_cmim", nets, {})) == role


def test_capacitor_from_a_collector_to_its_own_base_is_refused():
    with pytest.raises(model_bench.BenchError):
        model_bench.device_role(model_bench.Placed("komra_core", "x7", "cap_cmim", ["coln", "inp"], {}))
