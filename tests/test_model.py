import math

import numpy
import pytest

from ravdrive import blocks, deck, model, model_bench, records

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY
POINTS = 512


def square_gates(supply=1.8):
    """Ideal 25% gates, phase 0 high in the first quarter of the period."""
    quarter = numpy.floor(numpy.arange(POINTS) / POINTS * 4).astype(int)
    true = {phase: numpy.where(quarter == phase // 90, supply, 0.0) for phase in (0, 90, 180, 270)}
    complement = {phase: supply - values for phase, values in true.items()}
    return model.Gates(period=PERIOD, true=true, complement=complement)


def ideal_switch(on=100.0):
    return model.Switch(numpy.array([0.0, 0.9, 1.8]), numpy.array([0.0, 0.0, on]),
                        numpy.array([0.0, 1.8]), numpy.array([0.0, 0.0]))


def block_set(**changes):
    """A block set with a known answer: a 0.01 ohm switch, huge hold capacitors, a light driver input."""
    values = dict(
        frequency=FREQUENCY, level=0.1,
        buffer_gain=1.5, buffer_resistance=1.0, buffer_capacitance=0.0, buffer_common_error=0.0, correction_gain=3.0,
        hold_capacitance=1e-6, output_capacitance=1e-14,
        switch=ideal_switch(), gates=square_gates(),
        input_admittance=complex(1e-6, 0.0),
        transconductance=complex(0.01, 0.0), output_admittance=complex(1e-3, OMEGA * 0.2e-12),
        load_admittance=complex(0.0, OMEGA * 0.5e-12),
        driver_common_gain=-10.0, driver_offset=0.0, driver_sensitivity=20.0,
        areas={"buffer_pair": ("pfet_01v8_lvt", 500.0, 1.0), "buffer_sense": ("pfet_01v8_lvt", 200.0, 1.0),
               "buffer_correct": ("pfet_01v8_lvt", 140.0, 0.7), "replica_nmos": ("nfet_01v8_lvt", 78.0, 0.25),
               "replica_pmos": ("pfet_01v8", 24.0, 0.35)},
        large_transconductance=0.01,
    )
    values.update(changes)
    return model.Blocks(**values)


def test_periodic_rc_matches_its_admittance():
    conductance = numpy.full((POINTS, 1, 1), 1e-3)
    time = numpy.arange(POINTS) * PERIOD / POINTS
    current = (1e-3 * numpy.cos(OMEGA * time))[:, None]
    states = model.periodic(numpy.array([0.5e-12]), conductance, current, PERIOD)
    expected = 1e-3 / abs(complex(1e-3, OMEGA * 0.5e-12))
    assert model.fundamental(states[:, 0], PERIOD) == pytest.approx(expected, rel=5e-3)


def test_ideal_switch_gives_two_root_two_over_pi():
    buffer_db, mixer_db, ratio = model.buffer_and_mixer(block_set())
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert mixer_db == pytest.approx(20 * math.log10(model.IDEAL_MIXER), abs=0.1)
    assert buffer_db == pytest.approx(20 * math.log10(1.5), abs=0.05)


def test_ideal_switch_in_the_fed_bench_gives_two_root_two_over_pi():
    assert model.bench_mixer_ratio(block_set(), 0.15) == pytest.approx(1.0, abs=0.01)


def test_switch_resistance_against_output_capacitance_is_a_first_order_low_pass():
    # 50 ohm against 1 pF with huge hold capacitors filters the stepped wave's fundamental by 1/|1 + j w R C|
    blocks_set = block_set(switch=ideal_switch(on=1 / 50), output_capacitance=1e-12)
    _, _, ratio = model.buffer_and_mixer(blocks_set)
    assert ratio == pytest.approx(1 / abs(complex(1, OMEGA * 50 * 1e-12)), abs=0.01)


def test_switched_capacitor_load_of_the_buffer():
    # With ideal switches each output of 1 pF settles in every quarter, so per period ip gives 2 C (x + y) and
    # qp gives 2 C (y - x), with x the I level, y = qp = -qn, and each buffer behind 100 ohm. With g = 2 f C R
    # that is y = x g / (1 + g) and E = x (1 + g + g y / x).
    blocks_set = block_set(output_capacitance=1e-12, buffer_resistance=100.0)
    buffer_db, _, _ = model.buffer_and_mixer(blocks_set)
    g = 2 * FREQUENCY * 1e-12 * 100.0
    level = 1 / (1 + g + g * g / (1 + g))
    assert buffer_db == pytest.approx(20 * math.log10(1.5 * level), abs=0.02)


def test_known_driver_gain():
    # 10 mS into 1 mS with 0.2 pF of its own and 0.5 pF of load
    expected = 0.01 / abs(complex(1e-3, OMEGA * 0.7e-12))
    assert model.driver_gain(block_set()) == pytest.approx(expected, rel=1e-6)
    assert model.driver_gain(block_set(large_transconductance=0.005)) == pytest.approx(expected / 2, rel=1e-6)
    assert expected == pytest.approx(2.4115, rel=1e-3)


def test_driver_needs_its_signal_level_transconductance():
    with pytest.raises(model.ModelError):
        model.driver_gain(block_set(large_transconductance=None))


def test_dc_error_is_the_offset_over_one_plus_loop_gain_of_either_sign():
    for offset in (31e-3, -31e-3):
        error, loop_gain = model.dc_error(block_set(driver_offset=offset))
        assert loop_gain == pytest.approx(30)
        assert error == pytest.approx(1e-3)


def test_dc_error_counts_the_rectification_shift():
    # a 3.1 mV shift of the input against a common-mode gain of -10 is 31 mV at the output
    error, _ = model.dc_error(block_set(large_shift=-3.1e-3))
    assert error == pytest.approx(1e-3)


def test_positive_feedback_fails():
    with pytest.raises(model.ModelError):
        model.dc_error(block_set(driver_common_gain=10.0))


def test_agreement_is_absolute_in_both_orders():
    assert model_bench.agreement(8.3, 8.0) == pytest.approx(0.3)
    assert model_bench.agreement(8.0, 8.3) == pytest.approx(0.3)


def test_gain_sigma_of_the_buffer_pair():
    sigma, items = model.gain_sigma(block_set(), 0.15)
    pair = math.sqrt(2) * 10.89e-3 / math.sqrt(500)
    assert items["buffer_offset"] == pytest.approx(20 / math.log(10) * pair * 2.5 / 0.15, rel=1e-6)
    assert sigma >= items["buffer_offset"]


def test_unknown_kit_device_fails():
    with pytest.raises(model.ModelError):
        model.mismatch_sigma("nokit_nfet", 1.0, 1.0)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model.ModelError):
        blocks.read(tmp_path, tmp_path / "cells.spice")


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "buffer_impedance.raw").write_text("Title: cut\nNo. Variables: 2\nNo. Points: 3\nVariables:\n")
    with pytest.raises(model.ModelError):
        blocks.buffer_output(tmp_path)


def test_missing_vector_fails(tmp_path):
    (tmp_path / "buffer_impedance.raw").write_text(
        "Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(other)\tvoltage\nValues:\n0\t1e3,0\n\t20,0\n")
    with pytest.raises(model.ModelError):
        blocks.buffer_output(tmp_path)


def test_printed_figures_must_be_numbers():
    assert model_bench.figures("gain_db = 8.2\n\nerror_db = -0.1\n", "test") == {"gain_db": 8.2, "error_db": -0.1}
    for garbled in ("gain_db = fast\n", "gain_db = nan\n", "gain_db = 8.2\nnoise\n", "gain db = 8.2\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.figures(garbled, "test")


def test_compose_drops_listed_cells_with_their_nested_cells(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt outer a b\n.subckt inner a b\nr1 a b 1\n.ends\nx1 a b inner\n.ends\n"
                                         ".subckt kept a b\nr1 a b 1\n.ends\n")
    (tmp_path / "top.sp").write_text("title\n.include cell.spice\nx1 1 0 outer\n.end\n")
    text = deck.compose(tmp_path / "top.sp", "header.spice", "netlist.spice", ["outer"])
    assert text.splitlines()[0] == "title"
    assert ".subckt kept" in text
    assert "inner" not in text.replace("x1 1 0 outer", "")
    assert ".include netlist.spice" in text


def test_unclosed_cell_fails(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.subckt outer a b\nr1 a b 1\n.end\n")
    with pytest.raises(deck.DeckError):
        deck.compose(tmp_path / "top.sp", "h", "n", ["outer"])


def test_device_areas_read_named_and_extracted_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt ravdrive_buffer a b\n"
        "xpair_p d g s s sky130_fd_pr__pfet_01v8_lvt w=500 l=1\n"
        "xsense_out d g s s sky130_fd_pr__pfet_01v8_lvt w=200 l=1\n"
        "xcorrect_n d g s s sky130_fd_pr__pfet_01v8_lvt w=140 l=0.7\n.ends\n"
        ".subckt ravdrive_replica a b\n"
        "X0 vm vm vss vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.25 nf=3\n"
        "X1 vm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35\n.ends\n")
    areas = blocks.device_areas(netlist)
    assert areas["buffer_pair"] == ("pfet_01v8_lvt", 500.0, 1.0)
    assert areas["replica_nmos"] == ("nfet_01v8_lvt", 78.0, 0.25)
    netlist.write_text(netlist.read_text().replace("xpair_p", "xother"))
    with pytest.raises(model.ModelError):
        blocks.device_areas(netlist)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()


def test_stretched_gates_keep_a_quarter_of_each_period():
    gates = square_gates()
    for frequency in (700e6, 1000e6):
        stretched = gates.at(frequency)
        assert stretched.period == pytest.approx(1 / frequency)
        for phase in (0, 90, 180, 270):
            assert numpy.mean(stretched.true[phase] > 0.9) == pytest.approx(0.25, abs=2 / POINTS)
            assert numpy.mean(stretched.complement[phase] > 0.9) == pytest.approx(0.75, abs=2 / POINTS)


def test_linear_envelope_gives_one_sideband_or_two_tones():
    angle = 2 * math.pi * numpy.arange(64) / 64
    buffer = (numpy.array([-1.0, 1.0]), numpy.array([-1.5, 1.5]))
    driver = (numpy.array([0.0, 1.0]), numpy.array([0.01, 0.01], dtype=complex))
    single = records.envelope_spectrum(0.1 * numpy.cos(angle), 0.1 * numpy.sin(angle), buffer, (1.0, -1j), driver, 1e-3)
    assert single[-1] == pytest.approx(1.5, rel=1e-6)
    assert max(value for order, value in single.items() if order != -1) < 1e-9
    double = records.envelope_spectrum(0.1 * numpy.cos(angle), 0 * angle, buffer, (1.0, -1j), driver, 1e-3)
    assert double[1] == pytest.approx(0.75, rel=1e-6)
    assert double[-1] == pytest.approx(0.75, rel=1e-6)


def test_envelope_beyond_the_driver_runs_fails():
    angle = 2 * math.pi * numpy.arange(64) / 64
    buffer = (numpy.array([-1.0, 1.0]), numpy.array([-1.5, 1.5]))
    driver = (numpy.array([0.0, 0.01]), numpy.array([0.01, 0.01], dtype=complex))
    with pytest.raises(model.ModelError):
        records.envelope_spectrum(0.1 * numpy.cos(angle), 0 * angle, buffer, (1.0, -1j), driver, 1e-3)


def test_transistor_points_take_the_flo_rows(tmp_path):
    path = tmp_path / "ranges.csv"
    path.write_text("# generated\ncorner,condition,gain_db\ntt,baseband_common=0.5,8.4\ntt,flo=1000meg,7.7\n"
                    "ss_cold,flo=700meg,10.2\ntt,flo=700meg,10.1\n")
    points = records.transistor_points(path)
    assert points == {"tt": [(1000.0, 7.7), (700.0, 10.1)], "ss_cold": [(700.0, 10.2)]}


def test_garbled_transistor_points_fail(tmp_path):
    path = tmp_path / "ranges.csv"
    for text in ("corner,condition,gain_db\ntt,flo=700meg,fast\n", "corner,condition,gain_db\ntt,flo=0.7g,9\n",
                 "corner,frequency_mhz,gain_db\ntt,700,9\n"):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            records.transistor_points(path)
    assert records.transistor_points(tmp_path / "missing.csv") == {}
