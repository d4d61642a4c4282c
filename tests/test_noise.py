import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from ravdrive import noise, rawfile

CASES = Path(__file__).parent / "cases"
KELVIN = 300.15


def write_raw(path, columns, complex_values=False):
    """An ASCII raw file of one plot, columns being {name: values} with the scale first."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test case", "Plotname: test case", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = complex(columns[name][point])
            text = f"{value.real!r},{value.imag!r}" if complex_values else repr(value.real)
            lines.append(f"{point if index == 0 else ''}\t{text}")
    path.write_text("\n".join(lines) + "\n")


def write_corner(runs, buffer=40e-9, switch_resistance=25.0, gain=2.3, driver=5e-9, resistor_factor=1.0):
    """One corner, tt, laid out as signoff sim leaves the two noise benches."""
    buffer_folder, driver_folder = runs / "noise_buffer" / "tt", runs / "noise_driver" / "tt"
    buffer_folder.mkdir(parents=True)
    driver_folder.mkdir(parents=True)
    write_raw(buffer_folder / "buffer_op.raw", {"resistance": [5000.0], "kelvin": [KELVIN]})
    write_raw(buffer_folder / "resistor_noise.raw", {"frequency": [1e6], "onoise_spectrum": [resistor_factor * math.sqrt(4 * noise.BOLTZMANN * KELVIN * 5000)]})
    baseband = numpy.geomspace(1e4, 1e8, 41)
    write_raw(buffer_folder / "buffer_noise.raw", {"frequency": baseband, "onoise_spectrum": numpy.full(41, buffer)})
    write_raw(driver_folder / "driver_op.raw", {"switch_resistance": [switch_resistance], "kelvin": [KELVIN]})
    carrier = numpy.linspace(895e6, 935e6, 41)
    write_raw(driver_folder / "driver_noise.raw", {"frequency": carrier, "onoise_spectrum": numpy.full(41, driver)})
    write_raw(driver_folder / "driver_gain.raw", {"frequency": carrier, "gain": numpy.full(41, -gain * 1j)}, complex_values=True)
    return buffer_folder, driver_folder


def expected_terms(buffer, switch_resistance, gain, driver):
    # the 25% mixer's fundamental of 2 sqrt(2)/pi, half of it in each sideband, for two buffers, is 2/pi in amplitude
    buffer_term = gain * 2 / math.pi * buffer
    switch_term = gain * math.sqrt(2 * 4 * noise.BOLTZMANN * KELVIN * switch_resistance)
    return buffer_term, switch_term, math.sqrt(buffer_term ** 2 + switch_term ** 2 + driver ** 2)


def test_floor_terms_known_answer():
    terms = noise.floor_terms(40e-9, 25.0, KELVIN, 2.3, 5e-9)
    buffer_term, switch_term, total = expected_terms(40e-9, 25.0, 2.3, 5e-9)
    assert terms["buffer"] == pytest.approx(buffer_term, rel=1e-6)
    assert terms["buffer"] == pytest.approx(58.57e-9, rel=1e-3)
    assert terms["switches"] == pytest.approx(switch_term, rel=1e-6)
    assert terms["switches"] == pytest.approx(2.093e-9, rel=1e-3)
    assert terms["driver"] == 5e-9
    assert terms["total"] == pytest.approx(total, rel=1e-6)


def test_thermal_density_of_one_kilohm():
    assert noise.thermal_density(1000, KELVIN) == pytest.approx(4.0714e-9, rel=1e-4)


def test_dbc_against_a_known_carrier():
    assert noise.dbc_per_hz(1e-9, 1.0) == pytest.approx(-176.99, abs=0.01)
    assert noise.carrier_amplitude(8.2, 0.1) == pytest.approx(0.25704, rel=1e-4)
    assert noise.dbc_per_hz(2e-9, 1.0) - noise.dbc_per_hz(1e-9, 1.0) == pytest.approx(6.02, abs=0.01)


def test_density_interpolates_in_log_log():
    frequency = numpy.array([1e6, 1e7, 1e8])
    spectrum = 1e-6 / numpy.sqrt(frequency)
    assert noise.density_at(frequency, spectrum, 2e6) == pytest.approx(1e-6 / math.sqrt(2e6), rel=1e-9)
    assert noise.density_at(frequency, spectrum, 1e8) == pytest.approx(1e-10, rel=1e-9)


@pytest.mark.parametrize("spectrum, frequency, at", [
    ([1e-9, -1e-9, 1e-9], [1e6, 2e6, 3e6], 2e6),
    ([1e-9, float("nan"), 1e-9], [1e6, 2e6, 3e6], 2e6),
    ([1e-9, 1e-9, 1e-9], [1e6, 3e6, 2e6], 2e6),
    ([1e-9, 1e-9], [1e6, 2e6, 3e6], 2e6),
    ([1e-9, 1e-9, 1e-9], [1e6, 2e6, 3e6], 20e6),
    ([1e-9 + 0j, 1e-9, 1e-9], [1e6, 2e6, 3e6], 2e6),
])
def test_density_refuses_garbled_spectra(spectrum, frequency, at):
    with pytest.raises(noise.NoiseError):
        noise.density_at(frequency, numpy.array(spectrum), at)


@pytest.mark.parametrize("arguments", [
    (0.0, 25.0, KELVIN, 2.3, 5e-9),
    (40e-9, 0.0, KELVIN, 2.3, 5e-9),
    (40e-9, 25.0, KELVIN, float("nan"), 5e-9),
    (40e-9, 25.0, -1.0, 2.3, 5e-9),
])
def test_floor_terms_refuse_bad_values(arguments):
    with pytest.raises(noise.NoiseError):
        noise.floor_terms(*arguments)


def test_resistor_check_catches_a_factor_of_two():
    expected = noise.thermal_density(5000, KELVIN)
    noise.check_resistor(expected, 5000, KELVIN)
    for factor in (0.5, math.sqrt(0.5), math.sqrt(2), 2, 0):
        with pytest.raises(noise.NoiseError):
            noise.check_resistor(factor * expected, 5000, KELVIN)


def test_corner_from_raw_files(tmp_path):
    buffer_folder, driver_folder = write_corner(tmp_path)
    corner = noise.read_corner(buffer_folder, driver_folder)
    rows = noise.corner_floor(corner, carrier=1.0)
    _, _, total = expected_terms(40e-9, 25.0, 2.3, 5e-9)
    assert [row["offset_mhz"] for row in rows] == [2, 20]
    for row in rows:
        assert row["floor_nv"] == pytest.approx(total * 1e9, rel=1e-6)
        assert row["floor_dbc"] == pytest.approx(10 * math.log10(total ** 2 / 0.5), abs=1e-6)
        assert row["driver_gain"] == pytest.approx(2.3, rel=1e-9)


@pytest.mark.parametrize("louder", ["lower", "upper"])
def test_worse_sideband_in_both_orders(tmp_path, louder):
    buffer_folder, driver_folder = write_corner(tmp_path)
    corner = noise.read_corner(buffer_folder, driver_folder)
    frequency = corner["driver_frequency"]
    corner["driver"] = numpy.where(frequency < noise.LO_HZ, 30e-9, 10e-9) if louder == "lower" else numpy.where(frequency > noise.LO_HZ, 30e-9, 10e-9)
    row = noise.corner_floor(corner, offsets=[2e6])[0]
    assert row["driver_out_nv"] == pytest.approx(30, rel=1e-9)
    assert row["sideband_mhz"] == pytest.approx(913 if louder == "lower" else 917, abs=1e-6)


def test_quiet_kit_resistor_fails_the_corner(tmp_path):
    buffer_folder, driver_folder = write_corner(tmp_path, resistor_factor=0.0001)
    with pytest.raises(noise.NoiseError):
        noise.read_corner(buffer_folder, driver_folder)


def test_garbled_or_missing_files_fail(tmp_path):
    buffer_folder, driver_folder = write_corner(tmp_path)
    path = driver_folder / "driver_noise.raw"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(rawfile.RawFileError):
        noise.read_corner(buffer_folder, driver_folder)
    assert noise.main([str(tmp_path), "--corners", "tt"]) == 1
    path.unlink()
    with pytest.raises(rawfile.RawFileError):
        noise.read_corner(buffer_folder, driver_folder)


def test_missing_vector_fails(tmp_path):
    buffer_folder, driver_folder = write_corner(tmp_path)
    write_raw(driver_folder / "driver_op.raw", {"kelvin": [KELVIN]})
    with pytest.raises(noise.NoiseError):
        noise.read_corner(buffer_folder, driver_folder)


def test_main_writes_the_table(tmp_path, capsys):
    write_corner(tmp_path)
    out = tmp_path / "floor.rst"
    assert noise.main([str(tmp_path), "--corners", "tt", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Written by make noise")
    assert "* - tt" in text
    assert "tt offset 2 MHz" in capsys.readouterr().out


def test_ngspice_noise_of_a_divider(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to write the divider case")
    folder = tmp_path
    shutil.copy(CASES / "noise_divider.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "noise_divider.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    vectors = rawfile.read(folder / "divider_noise.raw")
    measured = noise.density_at(vectors["frequency"], vectors["onoise_spectrum"], 2e6)

    # two 10 kohm resistors in parallel at the output
    noise.check_resistor(measured, 5000, KELVIN, tolerance=0.001)
    with pytest.raises(noise.NoiseError):
        noise.check_resistor(measured, 10000, KELVIN)
