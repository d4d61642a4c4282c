import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from ravdrive import measure, rawfile

CASES = Path(__file__).parent / "cases"
FREQUENCY = measure.LO_HZ
PERIOD = 1 / FREQUENCY


def uneven_time(stop, points, seed=1):
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time / time[-1] * stop


def ideal_mixer(time, i_level, q_level):
    """Output of an ideal 25% mixer: +I, +Q, -I, -Q in the four quarters of each LO period."""
    quarter = numpy.floor((time / PERIOD % 1) * 4).astype(int) % 4
    return numpy.choose(quarter, [i_level, q_level, -i_level, -q_level])


@pytest.fixture(scope="module")
def carrier_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to write the carrier case")
    folder = tmp_path_factory.mktemp("carrier")
    shutil.copy(CASES / "carrier.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "carrier.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "carrier.raw"


def test_carrier_amplitude_and_phase():
    time = uneven_time(40 * PERIOD, 20000)
    values = 0.55 + 0.3 * numpy.cos(2 * math.pi * FREQUENCY * time + 0.7) + 0.04 * numpy.cos(6 * math.pi * FREQUENCY * time)
    amplitude, phase = measure.fundamental(time, values, 5 * PERIOD, 32)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)


def test_gain_of_known_carrier_catches_a_factor_of_two():
    time = uneven_time(40 * PERIOD, 20000)
    values = 0.3 * numpy.sin(2 * math.pi * FREQUENCY * time)
    gain = measure.gain_db(time, values, 0.1, 2 * PERIOD, 32)
    assert gain == pytest.approx(20 * math.log10(3), abs=0.02)
    assert measure.gain_db(time, values, -0.1, 2 * PERIOD, 32) == pytest.approx(gain)


def test_ideal_mixer_fundamental_is_two_root_two_over_pi():
    time = numpy.linspace(0, 20 * PERIOD, 80001)
    amplitude, _ = measure.fundamental(time, ideal_mixer(time, 0.15, 0.0), 2 * PERIOD, 16)
    assert amplitude == pytest.approx(2 * math.sqrt(2) / math.pi * 0.15, rel=2e-3)


def test_swapped_i_sign_flips_the_phase():
    time = numpy.linspace(0, 20 * PERIOD, 80001)
    _, positive = measure.fundamental(time, ideal_mixer(time, 0.1, 0.0), 2 * PERIOD, 16)
    _, negative = measure.fundamental(time, ideal_mixer(time, -0.1, 0.0), 2 * PERIOD, 16)
    assert abs(math.remainder(positive - negative, 2 * math.pi)) == pytest.approx(math.pi, abs=1e-2)


def test_q_lags_i_by_a_quarter_period_and_its_sign_flips():
    time = numpy.linspace(0, 20 * PERIOD, 80001)
    _, in_phase = measure.fundamental(time, ideal_mixer(time, 0.1, 0.0), 2 * PERIOD, 16)
    _, quadrature = measure.fundamental(time, ideal_mixer(time, 0.0, 0.1), 2 * PERIOD, 16)
    _, swapped = measure.fundamental(time, ideal_mixer(time, 0.0, -0.1), 2 * PERIOD, 16)
    assert math.remainder(in_phase - quadrature, 2 * math.pi) == pytest.approx(math.pi / 2, abs=1e-2)
    assert math.remainder(swapped - quadrature, 2 * math.pi) == pytest.approx(math.pi, abs=1e-2) or \
        math.remainder(swapped - quadrature, 2 * math.pi) == pytest.approx(-math.pi, abs=1e-2)


@pytest.mark.parametrize("gains", [[0.1, -0.7, 0.3], [0.3, -0.7, 0.1], [-0.7, 0.3, 0.1], [0.1, 0.3, -0.7]])
def test_worst_deviation_in_any_order(gains):
    assert measure.worst_deviation(gains, 0.0) == pytest.approx(0.7)


@pytest.mark.parametrize("gains", [[6.2, 7.9], [7.9, 6.2]])
def test_worst_deviation_above_and_below_the_reference(gains):
    assert measure.worst_deviation(gains, 7.5) == pytest.approx(1.3)


def test_worst_deviation_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_deviation([], 0.0)


def test_window_outside_the_run_fails():
    time = numpy.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, numpy.zeros_like(time), 2 * PERIOD, 16)


def test_ngspice_raw_file_gives_the_carrier(carrier_raw):
    vectors = rawfile.read(carrier_raw)
    time = vectors["time"]
    gain = measure.gain_db(time, vectors["rfp"] - vectors["rfn"], 0.1, 4 * PERIOD, 16)
    assert time[-1] == pytest.approx(25e-9)
    assert gain == pytest.approx(20 * math.log10(2.5), abs=0.02)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    assert measure.main(["slice", str(tmp_path / "absent.raw")]) == 1


def test_truncated_raw_file_fails(carrier_raw, tmp_path):
    data = carrier_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(carrier_raw, tmp_path):
    data = carrier_raw.read_bytes().replace(b"No. Points:", b"No. Points: many", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)
    assert measure.main(["slice", str(garbled)]) == 1


def test_raw_file_without_the_needed_vectors_fails(carrier_raw):
    assert measure.main(["slice", str(carrier_raw)]) == 1


def synthetic_slice(gain, level=0.1, common=0.55, vm=0.54, current=6e-3, supply=1.8, iq_common=0.0, common_slope=0.0,
                    gain_slope=0.0, frequency=FREQUENCY, periods=300):
    time = uneven_time(periods / frequency, 60000)
    amplitude = 10 ** ((gain + gain_slope * time) / 20) * level
    rf = amplitude * numpy.cos(2 * math.pi * frequency * time)
    common = common + common_slope * time
    flat = numpy.ones_like(time)
    quarter = numpy.floor((time * frequency % 1) * 4).astype(int) % 4
    mixer = numpy.choose(quarter, [0.15, 0.0, -0.15, 0.0])
    return {"time": time, "rfp": common + rf / 2, "rfn": common - rf / 2, "vm": vm * flat, "srcp": (0.6 + level / 2) * flat,
            "srcn": (0.6 - level / 2) * flat, "vdd": supply * flat, "ivdd": -current * flat, "ip": (0.55 + 0.075) * flat,
            "in": (0.55 - 0.075) * flat, "qp": (0.55 + iq_common) * flat, "qn": (0.55 + iq_common) * flat,
            "mxp": 0.55 + mixer / 2, "mxn": 0.55 - mixer / 2, "frequency": frequency * flat, "window_end": time[-1] * flat}


def test_slice_figures_of_a_known_slice():
    figures = measure.slice_figures(synthetic_slice(8.0), 128)
    assert figures["gain_db"] == pytest.approx(8.0, abs=0.02)
    assert figures["dc_error_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["supply_mw"] == pytest.approx(10.8, rel=1e-3)
    assert figures["mixer_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["i_level_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["buffer_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)
    assert figures["mixer_db"] == pytest.approx(20 * math.log10(2 * math.sqrt(2) / math.pi), abs=0.02)
    assert figures["buffer_db"] + figures["mixer_db"] + figures["driver_db"] == pytest.approx(8.0, abs=0.02)


@pytest.mark.parametrize("frequency", [0.7e9, 1.0e9])
def test_slice_figures_at_the_lo_band_edges(frequency):
    figures = measure.slice_figures(synthetic_slice(8.0, frequency=frequency), 128)
    assert figures["gain_db"] == pytest.approx(8.0, abs=0.02)
    assert figures["mixer_ratio"] == pytest.approx(1.0, abs=0.01)


def test_slice_lo_frequency_comes_from_the_run():
    vectors = synthetic_slice(8.0, frequency=0.7e9)
    vectors["frequency"] = numpy.full_like(vectors["time"], FREQUENCY)
    with pytest.raises(measure.MeasureError, match="gain still moves"):
        measure.slice_figures(vectors, 128)


def test_slice_without_lo_frequency_fails():
    vectors = synthetic_slice(8.0)
    del vectors["frequency"]
    with pytest.raises(measure.MeasureError, match="frequency"):
        measure.slice_figures(vectors, 128)


@pytest.mark.parametrize("garble", ["ramp", "zero", "nan"])
def test_slice_garbled_lo_frequency_fails(garble):
    vectors = synthetic_slice(8.0)
    time = vectors["time"]
    vectors["frequency"] = {"ramp": FREQUENCY * (1 + time / time[-1]), "zero": 0 * time, "nan": numpy.nan * time}[garble]
    with pytest.raises(measure.MeasureError, match="frequency"):
        measure.slice_figures(vectors, 128)


def test_slice_without_window_end_fails():
    vectors = synthetic_slice(8.0)
    del vectors["window_end"]
    with pytest.raises(measure.MeasureError, match="window_end"):
        measure.slice_figures(vectors, 128)


@pytest.mark.parametrize("end", [1e-6, 50e-9])
def test_slice_windows_outside_the_run_fail(end):
    vectors = synthetic_slice(8.0)
    vectors["window_end"] = numpy.full_like(vectors["time"], end)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.slice_figures(vectors, 128)


@pytest.mark.parametrize("iq_common", [0.012, -0.012])
def test_iq_common_mode_difference_keeps_its_sign(iq_common):
    figures = measure.slice_figures(synthetic_slice(8.0, iq_common=iq_common), 128)
    assert figures["iq_common_mv"] == pytest.approx(1e3 * iq_common, abs=0.01)


def test_slice_without_i_level_fails():
    vectors = synthetic_slice(8.0)
    vectors["in"] = vectors["ip"]
    with pytest.raises(measure.MeasureError):
        measure.slice_figures(vectors, 128)


def test_dc_error_is_absolute_in_both_directions():
    assert measure.slice_figures(synthetic_slice(8.0, vm=0.56), 128)["dc_error_mv"] == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("slope", [2e4, -2e4, 1e4, -1e4])
def test_slice_dc_error_still_moving_fails(slope):
    # 1.4 mV and 0.7 mV between the first and last of three windows of 32 periods, either way
    with pytest.raises(measure.MeasureError, match="DC error still moves"):
        measure.slice_figures(synthetic_slice(8.0, common_slope=slope), 128)


@pytest.mark.parametrize("slope", [3e3, -3e3])
def test_slice_dc_error_settled_within_the_tolerance_passes(slope):
    # 0.2 mV between the first and last of three windows of 32 periods
    figures = measure.slice_figures(synthetic_slice(8.0, common_slope=slope), 128)
    assert figures["dc_error_mv"] == pytest.approx(abs(10.0 + slope * 1e3 * (300 - 64) * PERIOD), abs=0.1)


@pytest.mark.parametrize("slope", [1e6, -1e6, 2e5, -2e5])
def test_slice_gain_still_moving_fails(slope):
    # 0.07 dB and 0.014 dB between the first and last of three windows of 32 periods, either way
    with pytest.raises(measure.MeasureError, match="gain still moves"):
        measure.slice_figures(synthetic_slice(8.0, gain_slope=slope), 128)


@pytest.mark.parametrize("slope", [1e5, -1e5])
def test_slice_gain_settled_within_the_tolerance_passes(slope):
    # 0.007 dB between the first and last of three windows of 32 periods
    figures = measure.slice_figures(synthetic_slice(8.0, gain_slope=slope), 128)
    assert figures["gain_db"] == pytest.approx(8.0 + slope * (300 - 64) * PERIOD, abs=0.002)


def test_slice_settled_check_takes_the_windows_that_the_deck_ended():
    # the gain settles 70 ns before the end of the run, and moves until then
    vectors = synthetic_slice(8.0)
    time = vectors["time"]
    settle = time[-1] - 70e-9
    ramp = 10 ** (0.1 * numpy.clip((settle - time) / 100e-9, 0, None) / 20)
    vectors["rfp"], vectors["rfn"] = 0.55 + (vectors["rfp"] - 0.55) * ramp, 0.55 + (vectors["rfn"] - 0.55) * ramp
    measure.slice_figures(vectors, 64, settled_periods=16)
    vectors["window_end"] = numpy.full_like(time, settle)
    with pytest.raises(measure.MeasureError, match="gain still moves"):
        measure.slice_figures(vectors, 64, settled_periods=16)


def test_slice_too_short_for_the_settled_check_fails():
    vectors = synthetic_slice(8.0)
    keep = vectors["time"] <= 80 * PERIOD
    vectors = {name: values[keep] for name, values in vectors.items()}
    vectors["window_end"] = numpy.full_like(vectors["time"], vectors["time"][-1])
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.slice_figures(vectors, 64)


def synthetic_wake(time_constant=40e-9, stop=900e-9, release=145e-9, ready=310e-9, lpf_offset=1.5e-3):
    time = numpy.linspace(0, stop, int(stop / 5e-12) + 1)
    flat = numpy.ones_like(time)
    settled = 10 ** (8 / 20) * 0.1
    envelope = settled * (1 + 0.5 * numpy.exp(-time / time_constant))
    rf = envelope * numpy.cos(2 * math.pi * FREQUENCY * time)
    vm = 0.55 - 0.2 * numpy.exp(-time / 20e-9)
    return {"time": time, "en": numpy.where(time > 10e-9, 1.8, 0.0), "vdd": 1.8 * flat, "rfp": rf / 2, "rfn": -rf / 2,
            "ready": numpy.where(time > ready, 1.8, 0.0), "srcp": 0.65 * flat, "srcn": 0.55 * flat,
            "precharge": numpy.where((time > 10e-9) & (time < release), 1.8, 0.0), "vm": vm, "lpf": vm - lpf_offset,
            "bias": 0.9 - 0.4 * numpy.exp(-time / 10e-9)}


def test_wake_figures_of_a_known_wake_up():
    figures = measure.wake_figures(synthetic_wake(), 32)
    assert figures["ready_ns"] == pytest.approx(300.0, abs=0.5)
    expected = 20 * math.log10(1 + 0.5 * math.exp(-310e-9 / 40e-9))
    assert figures["gain_error_db"] == pytest.approx(expected, rel=0.3, abs=0.01)
    assert figures["gain_error_db"] < 0.1
    assert figures["release_ns"] == pytest.approx(135.0, abs=0.5)
    assert figures["lpf_release_mv"] == pytest.approx(1.5, abs=0.01)


def test_bias_settling_takes_the_slower_line():
    figures = measure.wake_figures(synthetic_wake(), 32)
    at_release = 0.2 * math.exp(-145e-9 / 20e-9)
    expected = 20e-9 * math.log(0.2 / (2e-3 + at_release)) - 10e-9
    assert figures["bias_settled_ns"] == pytest.approx(expected * 1e9, abs=0.5)


def test_bias_still_moving_at_release_is_late():
    vectors = synthetic_wake()
    vectors["bias"] = 0.9 - 0.4 * numpy.exp(-vectors["time"] / 60e-9)
    figures = measure.wake_figures(vectors, 32)
    assert figures["bias_settled_ns"] > figures["release_ns"] - 10


def test_wake_error_is_absolute_above_and_below():
    rising = synthetic_wake(time_constant=120e-9)
    falling = synthetic_wake(time_constant=120e-9)
    settled = 10 ** (8 / 20) * 0.1
    envelope = settled * (1 - 0.5 * numpy.exp(-rising["time"] / 120e-9))
    rf = envelope * numpy.cos(2 * math.pi * FREQUENCY * rising["time"])
    falling["rfp"], falling["rfn"] = rf / 2, -rf / 2
    above = measure.wake_figures(rising, 32)["gain_error_db"]
    below = measure.wake_figures(falling, 32)["gain_error_db"]
    assert above > 0.1 and below > 0.1
    assert below == pytest.approx(-20 * math.log10(1 - 0.5 * math.exp(-310e-9 / 120e-9)), rel=0.2)


def test_gain_still_moving_at_the_end_fails():
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.wake_figures(synthetic_wake(time_constant=400e-9), 32)


def test_run_too_short_after_ready_fails():
    with pytest.raises(measure.MeasureError, match="after READY"):
        measure.wake_figures(synthetic_wake(stop=380e-9), 32)


def test_wake_without_precharge_vector_fails():
    vectors = synthetic_wake()
    del vectors["precharge"]
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(vectors, 32)


def run_slice_stop(folder, parameters):
    """The slice deck's own control section on a stand-in circuit, with its parameters set after the stand-in's."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the slice deck's stop")
    deck = (Path(__file__).parents[1] / "benches" / "slice.sp").read_text()
    control = deck[deck.index(".control"):]
    lines = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    (folder / "stop.sp").write_text((CASES / "slice_stop.sp").read_text() + lines + control)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    return rawfile.read(folder / "slice.raw")


@pytest.mark.parametrize("parameters, frequency", [({}, 915e6), ({"flo": "700meg"}, 700e6),
                                                   ({"flo": "1000meg", "swing": 0.2}, 1e9)])
def test_slice_deck_stops_at_the_first_window_end_that_its_measure_accepts(tmp_path, parameters, frequency):
    vectors = run_slice_stop(tmp_path, parameters)
    end = vectors["window_end"][0]
    assert vectors["frequency"][0] == pytest.approx(frequency)
    assert 280e-9 + 16 / frequency < end < 800e-9
    assert 0 <= vectors["time"][-1] - end < 1e-10
    measure.slice_figures(vectors, 64)
    vectors["window_end"] = vectors["window_end"] - 16 / frequency
    with pytest.raises(measure.MeasureError, match="gain still moves"):
        measure.slice_figures(vectors, 64)


def test_slice_deck_unsettled_at_its_longest_time_fails_its_measure(tmp_path):
    vectors = run_slice_stop(tmp_path, {"settle": "2u"})
    end = vectors["window_end"][0]
    assert 800e-9 - 16 / FREQUENCY < end <= 800e-9
    with pytest.raises(measure.MeasureError, match="gain still moves"):
        measure.slice_figures(vectors, 64)


def test_printed_figures_read_back():
    text = "gain_db = 8.20642\ndc_error_mv = 4.55\ngain_db = -3\n"
    assert measure.read(text, "test") == {"gain_db": -3.0, "dc_error_mv": 4.55}
    for garbled in ("gain_db = fast\n", "gain_db = inf\n", "measure failed: no vector\n", "gain_db 8.2\n"):
        with pytest.raises(measure.MeasureError):
            measure.read(garbled, "test")


def envelope_error(start, time_constant, sign=1, periods=32):
    """Gain error of a window of 'periods' LO periods from start, for an envelope of 1 + sign 0.5 exp(-t / tau)."""
    span = periods * PERIOD
    average = time_constant / span * (math.exp(-start / time_constant) - math.exp(-(start + span) / time_constant))
    return abs(20 * math.log10(1 + sign * 0.5 * average))


@pytest.mark.parametrize("sign", [1, -1])
def test_count_errors_of_a_known_wake_up(sign):
    vectors = synthetic_wake(time_constant=40e-9)
    settled = 10 ** (8 / 20) * 0.1
    envelope = settled * (1 + sign * 0.5 * numpy.exp(-vectors["time"] / 40e-9))
    rf = envelope * numpy.cos(2 * math.pi * FREQUENCY * vectors["time"])
    vectors["rfp"], vectors["rfn"] = rf / 2, -rf / 2
    errors = measure.count_errors(vectors, 32, range(8))
    assert sorted(errors) == list(range(8))
    for count, error in errors.items():
        assert error == pytest.approx(envelope_error(145e-9 + 20e-9 * count, 40e-9, sign), rel=0.03, abs=2e-4)
    assert errors[0] > errors[2] > errors[7]


def test_count_errors_take_the_clock_after_precharge_falls():
    errors = measure.count_errors(synthetic_wake(time_constant=40e-9), 32, [3])
    late = measure.count_errors(synthetic_wake(time_constant=40e-9, release=185e-9), 32, [1])
    assert late[1] == pytest.approx(errors[3], rel=1e-3)
    assert measure.count_errors(synthetic_wake(time_constant=40e-9), 32, [3], clock=40e-9)[3] < errors[3] / 2


def test_count_errors_agree_with_the_real_ready():
    vectors = synthetic_wake(time_constant=40e-9, release=145e-9, ready=305e-9)
    errors = measure.count_errors(vectors, 32, [8])
    assert errors[8] == pytest.approx(measure.wake_figures(vectors, 32)["gain_error_db"], rel=1e-3)


def test_count_errors_past_the_settled_windows_fail():
    with pytest.raises(measure.MeasureError, match="after READY"):
        measure.count_errors(synthetic_wake(stop=520e-9), 32, range(16))


@pytest.mark.parametrize("missing", ["precharge", "rfp", "en"])
def test_count_errors_without_a_vector_fail(missing):
    vectors = synthetic_wake()
    del vectors[missing]
    with pytest.raises(measure.MeasureError):
        measure.count_errors(vectors, 32, range(4))


def test_count_errors_of_a_garbled_output_fail():
    vectors = synthetic_wake()
    vectors["rfp"] = vectors["rfp"].copy()
    vectors["rfp"][len(vectors["rfp"]) // 3] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.count_errors(vectors, 32, range(4))


def test_count_errors_of_no_counts_fail():
    with pytest.raises(measure.MeasureError):
        measure.count_errors(synthetic_wake(), 32, [])


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_count_takes_the_worst_run_in_any_order(order):
    runs = [("tt", {0: 0.9, 1: 0.4, 2: 0.1, 3: 0.05}), ("ss_cold", {0: 0.3, 1: 0.6, 2: 0.2, 3: 0.1})][::order]
    assert measure.smallest_count(dict(runs), 0.5) == 2
    assert measure.smallest_count(dict(runs), 0.95) == 0


def test_smallest_count_needs_every_larger_count_to_meet():
    assert measure.smallest_count({"tt": {0: 0.4, 1: 0.6, 2: 0.3}}, 0.5) == 2
    assert measure.smallest_count({"tt": {0: 0.4, 1: 0.3, 2: 0.6}}, 0.5) is None


def test_smallest_count_of_unequal_or_no_runs_fails():
    with pytest.raises(measure.MeasureError):
        measure.smallest_count({"tt": {0: 0.1, 1: 0.1}, "ss_cold": {0: 0.1}}, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.smallest_count({}, 0.5)


def test_gain_after_enable_follows_the_envelope():
    vectors = synthetic_wake(time_constant=40e-9)
    track = measure.gain_after_enable(vectors, 4, 32)
    assert track[0][0] == 0 and track[1][0] == pytest.approx(4 * PERIOD * 1e9)
    for start, gain in track[::10]:
        middle = 10e-9 + start * 1e-9 + 2 * PERIOD
        assert gain == pytest.approx(20 * math.log10(1 + 0.5 * math.exp(-middle / 40e-9)), abs=0.01)
