"""Output noise floor of the slice, estimated from .noise of its blocks.

ngspice has no periodic noise analysis, so the floor at an offset from the LO is built from three block runs: the
buffer's differential output noise at the offset, folded up to the LO by the mixer's fundamental conversion, the
mixer switches' on-resistance as thermal noise at the driver inputs, both taken through the driver's gain at the
LO, and the driver's own output noise there. Harmonic folding, switch noise beyond the on-resistance and the LO
drivers' phase noise are left out.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy

from . import rawfile
from .measure import LO_HZ

BOLTZMANN = 1.380649e-23
MIXER_CONVERSION = 2 * math.sqrt(2) / math.pi
OFFSETS_HZ = (2e6, 20e6)

# carrier of the slice at tt, 8.2 dB of gain on a 100 mV differential level
CARRIER_GAIN_DB = 8.2
CARRIER_LEVEL = 0.1


class NoiseError(ValueError):
    pass


def density_at(frequency, spectrum, at):
    """Noise density at one frequency, interpolated in log frequency and log density."""
    frequency = numpy.asarray(frequency, dtype=float)
    spectrum = numpy.asarray(spectrum)
    if numpy.iscomplexobj(spectrum):
        raise NoiseError("a noise spectrum must be real")
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or len(frequency) < 1:
        raise NoiseError("the frequencies and densities do not pair up")
    if not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum <= 0):
        raise NoiseError("a noise density that is not a positive number")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rising")
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"{at / 1e6:g} MHz lies outside the sweep ({frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz)")
    if len(frequency) == 1:
        return float(spectrum[0])
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(spectrum))))


def thermal_density(resistance, kelvin):
    """sqrt(4 k T R) in V/sqrt(Hz)."""
    if not resistance > 0 or not kelvin > 0:
        raise NoiseError(f"a resistance of {resistance} ohm at {kelvin} K")
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance)


def carrier_amplitude(gain_db=CARRIER_GAIN_DB, level=CARRIER_LEVEL):
    """Peak differential amplitude of the RF carrier."""
    return level * 10 ** (gain_db / 20)


def dbc_per_hz(density, carrier):
    """Noise density against the carrier's power, both as differential voltages."""
    if not density > 0 or not carrier > 0:
        raise NoiseError(f"a density of {density} against a carrier of {carrier}")
    return 10 * math.log10(density ** 2 / (carrier ** 2 / 2))


def floor_terms(buffer, switch_resistance, kelvin, driver_gain, driver, conversion=MIXER_CONVERSION):
    """Differential output noise densities (V/sqrt(Hz)) at one offset from the LO, term by term.

    buffer is one buffer's differential output density at the offset, driver_gain the magnitude of the driver's
    differential gain at the LO plus the offset, and driver the driver's own output density there.
    """
    for name, value in (("buffer", buffer), ("driver gain", driver_gain), ("driver", driver), ("conversion", conversion)):
        if not value > 0 or not math.isfinite(value):
            raise NoiseError(f"the {name} is {value}")

    # baseband noise of the I and Q buffers
    # Mixing with conversion times cos(wt) puts a quarter of conversion squared of each buffer's density at each
    # sideband.
    baseband = 2 * conversion ** 2 / 4 * buffer ** 2

    # one conducting switch a side
    switches = 2 * thermal_density(switch_resistance, kelvin) ** 2

    terms = {
        "buffer": driver_gain * math.sqrt(baseband),
        "switches": driver_gain * math.sqrt(switches),
        "driver": driver,
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def check_resistor(measured, resistance, kelvin, tolerance=0.05):
    """Fail unless a lone kit resistor's .noise density is 4kTR."""
    expected = thermal_density(resistance, kelvin)
    if not measured > 0 or abs(measured / expected - 1) > tolerance:
        raise NoiseError(f"the kit resistor reads {measured:.4g} V/sqrt(Hz) in .noise against {expected:.4g} for 4kTR")


def _read(folder, file_name, *names):
    path = Path(folder) / file_name
    vectors = rawfile.read(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise NoiseError(f"{path} has no vector {', '.join(missing)}")
    return [numpy.asarray(vectors[name]) for name in names], path


def _scalar(values, name, path):
    if values.size != 1 or numpy.iscomplexobj(values):
        raise NoiseError(f"{path}: {name} is not one real value")
    return float(values.reshape(-1)[0])


def read_corner(buffer_folder, driver_folder):
    """Block results of one corner, from the raw files that the noise_buffer and noise_driver decks write."""

    # the kit resistors must make noise
    (resistance, kelvin), path = _read(buffer_folder, "buffer_op.raw", "resistance", "kelvin")
    resistance, kelvin = _scalar(resistance, "resistance", path), _scalar(kelvin, "kelvin", path)
    (resistor,), path = _read(buffer_folder, "resistor_noise.raw", "onoise_spectrum")
    check_resistor(_scalar(resistor, "onoise_spectrum", path), resistance, kelvin)

    # block results
    (buffer_frequency, buffer), _ = _read(buffer_folder, "buffer_noise.raw", "frequency", "onoise_spectrum")
    (switch_resistance, driver_kelvin), path = _read(driver_folder, "driver_op.raw", "switch_resistance", "kelvin")
    (driver_frequency, driver), _ = _read(driver_folder, "driver_noise.raw", "frequency", "onoise_spectrum")
    (gain_frequency, gain), _ = _read(driver_folder, "driver_gain.raw", "frequency", "gain")
    return {
        "buffer_frequency": buffer_frequency,
        "buffer": buffer,
        "switch_resistance": _scalar(switch_resistance, "switch_resistance", path),
        "kelvin": _scalar(driver_kelvin, "kelvin", path),
        "driver_frequency": driver_frequency,
        "driver": driver,
        "gain_frequency": numpy.real(gain_frequency),
        "gain": numpy.abs(gain),
    }


def corner_floor(corner, offsets=OFFSETS_HZ, carrier=None, lo=LO_HZ):
    """Floor at each offset, at the worse of the two sidebands, with each term referred to the output."""
    carrier = carrier_amplitude() if carrier is None else carrier
    rows = []
    for offset in offsets:
        buffer = density_at(corner["buffer_frequency"], corner["buffer"], offset)
        sidebands = []
        for frequency in (lo - offset, lo + offset):
            gain = density_at(corner["gain_frequency"], corner["gain"], frequency)
            driver = density_at(corner["driver_frequency"], corner["driver"], frequency)
            terms = floor_terms(buffer, corner["switch_resistance"], corner["kelvin"], gain, driver)
            sidebands.append((terms["total"], frequency, gain, terms))
        total, frequency, gain, terms = max(sidebands, key=lambda sideband: sideband[0])
        rows.append({
            "offset_mhz": offset / 1e6,
            "sideband_mhz": frequency / 1e6,
            "buffer_nv": buffer * 1e9,
            "switch_ohm": corner["switch_resistance"],
            "driver_gain": gain,
            "buffer_out_nv": terms["buffer"] * 1e9,
            "switches_out_nv": terms["switches"] * 1e9,
            "driver_out_nv": terms["driver"] * 1e9,
            "floor_nv": total * 1e9,
            "floor_dbc": dbc_per_hz(total, carrier),
        })
    return rows


COLUMNS = [
    ("Corner", "corner", "{}"),
    ("Offset (MHz)", "offset_mhz", "{:g}"),
    ("Buffer output (nV/rtHz)", "buffer_nv", "{:.1f}"),
    ("Switch on-resistance (ohm)", "switch_ohm", "{:.1f}"),
    ("Driver gain at the sideband", "driver_gain", "{:.2f}"),
    ("Buffers at the output (nV/rtHz)", "buffer_out_nv", "{:.1f}"),
    ("Switches at the output (nV/rtHz)", "switches_out_nv", "{:.2f}"),
    ("Driver at the output (nV/rtHz)", "driver_out_nv", "{:.1f}"),
    ("Floor (nV/rtHz)", "floor_nv", "{:.1f}"),
    ("Floor (dBc/Hz)", "floor_dbc", "{:.1f}"),
]


def table(rows):
    lines = [
        ".. Written by make noise (python -m ravdrive.noise) from the noise_buffer and noise_driver benches of studies/noise.toml, core extracted, bias, buffer and mixer schematic.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for index, (title, _, _) in enumerate(COLUMNS):
        lines.append(f"   {'* -' if index == 0 else '  -'} {title}")
    for row in rows:
        for index, (_, key, style) in enumerate(COLUMNS):
            lines.append(f"   {'* -' if index == 0 else '  -'} {style.format(row[key])}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.noise")
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff sim run of noise_buffer and noise_driver")
    parser.add_argument("--corners", required=True, help="corner names, separated by commas")
    parser.add_argument("--out", type=Path, help="reStructuredText table to write")
    options = parser.parse_args(arguments)
    rows = []
    try:
        for name in options.corners.split(","):
            corner = read_corner(options.runs / "noise_buffer" / name, options.runs / "noise_driver" / name)
            for row in corner_floor(corner):
                rows.append({"corner": name, **row})
    except (NoiseError, rawfile.RawFileError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['corner']} offset {row['offset_mhz']:g} MHz: floor {row['floor_nv']:.2f} nV/rtHz, "
              f"{row['floor_dbc']:.1f} dBc/Hz (buffers {row['buffer_out_nv']:.2f}, switches {row['switches_out_nv']:.2f}, "
              f"driver {row['driver_out_nv']:.2f} nV/rtHz at the output)")
    if options.out:
        options.out.write_text(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
