"""Parameters of the model read from the raw files of the block runs, and the mixer bench's figure."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

from . import measure, rawfile
from .model import IDEAL_MIXER, Blocks, Gates, ModelError, Switch

GRID = 2048
PERIODS = 8
MIXER_LEVEL = 0.15
PHASES = {0: "lo0", 90: "lo90", 180: "lo180", 270: "lo270"}

# matched devices of the gain sigma, each a cell, an instance and its kit device
MATCHED = {
    "buffer_pair": ("ravdrive_buffer", "xpair_p", "pfet_01v8_lvt"),
    "buffer_sense": ("ravdrive_buffer", "xsense_out", "pfet_01v8_lvt"),
    "buffer_correct": ("ravdrive_buffer", "xcorrect_n", "pfet_01v8_lvt"),
    "replica_nmos": ("ravdrive_replica", "xnmos", "nfet_01v8_lvt"),
    "replica_pmos": ("ravdrive_replica", "xpmos", "pfet_01v8"),
}


def read_raw(folder, name):
    try:
        return rawfile.read(Path(folder) / f"{name}.raw")
    except rawfile.RawFileError as error:
        raise ModelError(str(error)) from None


def raw_vector(vectors, name, folder, file):
    try:
        return vectors[name]
    except KeyError:
        raise ModelError(f"{folder}/{file}.raw has no vector {name}") from None


def _scalar(folder, file, name):
    values = raw_vector(read_raw(folder, file), name, folder, file)
    if len(values) != 1:
        raise ModelError(f"{folder}/{file}.raw holds {len(values)} values of {name} where one is expected")
    return values[0]


def _at(folder, file, name, frequency):
    """A complex vector of an AC run at one frequency, which the run must hold."""
    vectors = read_raw(folder, file)
    frequencies = raw_vector(vectors, "frequency", folder, file)
    values = raw_vector(vectors, name, folder, file)
    index = int(numpy.argmin(numpy.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise ModelError(f"{folder}/{file}.raw has no point at {frequency / 1e6:g} MHz")
    return complex(values[index])


def _table(folder, file):
    """Gate voltage and conductance of a switch sweep."""
    vectors = read_raw(folder, file)
    gate = raw_vector(vectors, "gate", folder, file)
    conductance = raw_vector(vectors, "conductance", folder, file)
    if len(gate) < 10 or numpy.any(numpy.diff(gate) <= 0):
        raise ModelError(f"{folder}/{file}.raw is not a rising sweep of the gate")
    if numpy.max(conductance) <= 0:
        raise ModelError(f"{folder}/{file}.raw: the switch never conducts")
    return gate, conductance


def gates(folder, frequency=measure.LO_HZ):
    """The last LO period of the switch gates on a uniform grid, from the mixer run at its LO frequency."""
    vectors = read_raw(folder, "mixer")
    time = raw_vector(vectors, "time", folder, "mixer")
    period = 1 / frequency
    start = time[-1] - period
    if start < time[0]:
        raise ModelError(f"{folder}/mixer.raw is shorter than one LO period")
    grid = start + numpy.arange(GRID) * period / GRID
    true, complement = {}, {}
    for phase, name in PHASES.items():
        true[phase] = numpy.interp(grid, time, raw_vector(vectors, name, folder, "mixer"))
        complement[phase] = numpy.interp(grid, time, raw_vector(vectors, name + "b", folder, "mixer"))
    return Gates(period=period, true=true, complement=complement)


def mixer_ratio(folder, periods=PERIODS):
    """Output fundamental over 2 sqrt(2)/pi of the mean I level at the hold nodes, over the last periods of the run."""
    vectors = read_raw(folder, "mixer")
    time = raw_vector(vectors, "time", folder, "mixer")
    start = time[-1] - periods / measure.LO_HZ
    try:
        level = measure.mean(time, raw_vector(vectors, "ipv", folder, "mixer") - raw_vector(vectors, "inv", folder, "mixer"), start, time[-1])
        output, _ = measure.fundamental(time, raw_vector(vectors, "mxp", folder, "mixer") - raw_vector(vectors, "mxn", folder, "mixer"), start, periods)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if level <= 1e-3:
        raise ModelError(f"no I level at the mixer's hold nodes ({level * 1e3:.3g} mV)")
    return output / (IDEAL_MIXER * level), level


def large_signal(folder, periods=PERIODS):
    """Short-circuit transconductance of the driver at the signal level and the loop's input shift in mV, over the
    last periods of its run."""
    vectors = read_raw(folder, "driver_large")
    time = raw_vector(vectors, "time", folder, "driver_large")
    start = time[-1] - periods / measure.LO_HZ
    try:
        current, _ = measure.fundamental(time, raw_vector(vectors, "current", folder, "driver_large"), start, periods)
        voltage, _ = measure.fundamental(time, raw_vector(vectors, "input", folder, "driver_large"), start, periods)
        shift = measure.mean(time, raw_vector(vectors, "shift_mv", folder, "driver_large"), start, time[-1])
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if voltage <= 0 or current <= 0:
        raise ModelError(f"{folder}/driver_large.raw has no input or no output current")
    return current / voltage, shift


def device_areas(netlist):
    """Kit device, width and length of each matched device, from the netlist that the runs simulate."""
    text = Path(netlist).read_text()
    areas = {}
    for key, (cell, instance, kind) in MATCHED.items():
        body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
        if not body:
            raise ModelError(f"{netlist} has no cell {cell}")
        # an extracted cell names its devices by number, so there the one device of the kind serves
        lines = [line for line in body.group(0).splitlines()[1:] if re.search(rf"(?i)\ssky130_fd_pr__{kind}\s", line)]
        named = [line for line in lines if line.split()[0].lower() == instance]
        if named:
            line = named[0]
        elif len(lines) == 1:
            line = lines[0]
        else:
            raise ModelError(f"{cell} in {netlist} has no {kind} {instance}, nor a single {kind}")
        values = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
        try:
            areas[key] = (kind, float(values["w"]), float(values["l"]))
        except (KeyError, ValueError):
            raise ModelError(f"{instance} of {cell} has no readable w and l") from None
    return areas


def buffer_output(folder, frequency=measure.LO_HZ):
    """The buffer's dc output resistance and its output capacitance at the LO, per side."""
    impedance = read_raw(folder, "buffer_impedance")
    frequencies = raw_vector(impedance, "frequency", folder, "buffer_impedance")
    test = raw_vector(impedance, "output_test", folder, "buffer_impedance")
    if not frequencies[0] < 1e4 < frequency < frequencies[-1]:
        raise ModelError(f"{folder}/buffer_impedance.raw does not span dc to the LO")
    resistance = test[0].real
    capacitance = -1 / (2 * math.pi * frequency * numpy.interp(frequency, frequencies, test.imag))
    for name, value in (("resistance", resistance), ("capacitance", capacitance)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"the buffer output {name} is {value:.4g}, not a positive number")
    return resistance, capacitance


def read(folder, netlist, level=0.1, frequency=measure.LO_HZ):
    """The model's parameters from the driver, buffer and mixer runs in folder.

    The driver and buffer are taken at frequency, the mixer's capacitances at the mixer run's LO, and its gates
    from that run with their edges kept and their pulses a quarter of the period at frequency."""

    # driver
    input_admittance = _at(folder, "driver_drive", "input_current", frequency) / (_at(folder, "driver_drive", "input_voltage", frequency) / 2)
    gain = _at(folder, "driver_drive", "output_drive", frequency) / _at(folder, "driver_drive", "input_voltage", frequency)
    total = 1 / _at(folder, "driver_test", "output_test", frequency)
    load = _at(folder, "driver_load", "load_current", frequency) / (_at(folder, "driver_load", "load_voltage", frequency) / 2)
    vm = _scalar(folder, "driver_op", "vm_op")
    common = _scalar(folder, "driver_op", "common_op")
    common_gain = (_scalar(folder, "driver_step", "common_step") - common) / 1e-3
    gain_high = abs(_at(folder, "driver_high", "gain_high", measure.LO_HZ))
    gain_lo = _at(folder, "driver_drive", "output_drive", measure.LO_HZ) / _at(folder, "driver_drive", "input_voltage", measure.LO_HZ)
    sensitivity = 20 * math.log10(gain_high / abs(gain_lo)) / 5e-3

    # buffer
    source = _scalar(folder, "buffer_op", "source_level")
    if abs(source) < 1e-6:
        raise ModelError("the buffer run has no source level")
    buffer_gain = _scalar(folder, "buffer_op", "output_level") / source
    resistance, buffer_capacitance = buffer_output(folder, frequency)
    correction = _scalar(folder, "buffer_correction", "correction").real
    common_error = _scalar(folder, "buffer_op", "output_common") - _scalar(folder, "buffer_op", "vm_op")

    # mixer
    nmos_gate, nmos_conductance = _table(folder, "mixer_nmos")
    pmos_gate, pmos_conductance = _table(folder, "mixer_pmos")
    lo = 2 * math.pi * measure.LO_HZ
    hold = _at(folder, "mixer_hold", "hold_current", measure.LO_HZ).imag / lo
    output = _at(folder, "mixer_output", "output_current", measure.LO_HZ).imag / lo

    values = {"driver gain": abs(gain), "buffer gain": buffer_gain, "hold capacitance": hold, "output capacitance": output,
              "load capacitance": load.imag, "driver input capacitance": input_admittance.imag}
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"the {name} is {value:.4g}, not a positive number")

    return Blocks(
        frequency=frequency, level=level,
        buffer_gain=buffer_gain, buffer_resistance=resistance, buffer_capacitance=buffer_capacitance,
        buffer_common_error=common_error, correction_gain=correction,
        hold_capacitance=hold, output_capacitance=output,
        switch=Switch(nmos_gate, nmos_conductance, pmos_gate, pmos_conductance),
        gates=gates(folder) if frequency == measure.LO_HZ else gates(folder).at(frequency),
        input_admittance=input_admittance, transconductance=gain * total,
        output_admittance=total - load, load_admittance=load,
        driver_common_gain=common_gain, driver_offset=common - vm, driver_sensitivity=sensitivity,
        areas=device_areas(netlist),
    )


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.blocks")
    parser.add_argument("bench", choices=["mixer"])
    parser.add_argument("folder")
    options = parser.parse_args(arguments)
    try:
        ratio, level = mixer_ratio(options.folder)
    except ModelError as error:
        print(f"mixer measure failed: {error}", file=sys.stderr)
        return 1
    print(f"ratio = {ratio:.6g}")
    print(f"i_level_mv = {level * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
