"""Long records of the model, outside CI: gain over the LO band and the two-tone sideband spectrum.

Both read the folders of model bench runs (signoff sim ... model --out FOLDER), whose header, netlist and block
runs they reuse. The spectrum runs a few more block decks in the typical corner's folder."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy

from . import blocks, deck, measure, model, model_bench

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
BAND = numpy.arange(700e6, 1000e6 + 1, 25e6)
BASEBAND_HZ = 2e6
ENVELOPE_POINTS = 64
DRIVE_SCALES = [0.1, 0.4, 0.7, 0.9, 1.0, 1.1, 1.3, 1.6]


def corner_folder(runs, corner):
    folder = Path(runs) / "spec" / "model" / corner
    if not (folder / "cells.spice").is_file():
        raise model.ModelError(f"{folder} holds no model bench run")
    return folder


def slice_gain(folder):
    """The transistor slice's gain of the model bench run, from its measure's log."""
    values = model_bench.figures((folder / "slice_post.log").read_text(), f"{folder}/slice_post.log")
    if "gain_db" not in values:
        raise model.ModelError(f"{folder}/slice_post.log has no gain_db")
    return values["gain_db"]


def band_gains(folder):
    """Model gain and its terms over the band. The driver's signal-level transconductance is its small-signal one
    at each frequency times their ratio at the bench's LO."""
    netlist = folder / "cells.spice"
    nominal = blocks.read(folder, netlist)
    large, _ = blocks.large_signal(folder)
    compression = large / abs(nominal.transconductance)
    rows = []
    for frequency in BAND:
        parameters = blocks.read(folder, netlist, frequency=float(frequency))
        parameters.large_transconductance = compression * abs(parameters.transconductance)
        buffer_db, mixer_db, _ = model.buffer_and_mixer(parameters)
        driver_db = 20 * math.log10(model.driver_gain(parameters))
        rows.append((frequency, buffer_db, mixer_db, driver_db, buffer_db + mixer_db + driver_db))
    return rows


def transistor_points(path):
    """Transistor gains at the LO band edges, from the flo rows of make ranges' CSV, if the file exists."""
    points = {}
    if path is None or not Path(path).is_file():
        return points
    with open(path) as file:
        for row in csv.DictReader(line for line in file if not line.startswith("#")):
            try:
                name, value = row["condition"].split("=")
                if name != "flo":
                    continue
                if not value.endswith("meg"):
                    raise ValueError(value)
                points.setdefault(row["corner"], []).append((float(value[:-3]), float(row["gain_db"])))
            except (KeyError, ValueError, AttributeError):
                raise model.ModelError(f"{path}: unreadable row {row}") from None
    return points


def band(runs, out, transistors):
    from matplotlib import pyplot

    out = Path(out)
    extra = transistor_points(transistors)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    with open(out / "band.csv", "w", newline="") as file:
        file.write("# written by ravdrive/records.py (make band) from the model bench runs at each corner\n")
        table = csv.writer(file)
        table.writerow(["corner", "frequency_mhz", "buffer_db", "mixer_db", "driver_db", "gain_db"])
        for corner in CORNERS:
            folder = corner_folder(runs, corner)
            rows = band_gains(folder)
            for row in rows:
                table.writerow([corner, f"{row[0] / 1e6:.0f}"] + [f"{value:.3f}" for value in row[1:]])
            line, = axes.plot([row[0] / 1e6 for row in rows], [row[4] for row in rows], label=f"{corner}, model")
            points = [(measure.LO_HZ / 1e6, slice_gain(folder))] + extra.get(corner, [])
            axes.plot([point[0] for point in points], [point[1] for point in points], "o", color=line.get_color())
    axes.axhline(3, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("LO frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("model lines, transistor slice points", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "band.png")
    print(f"wrote {out / 'band.csv'} and {out / 'band.png'}")


def describing_function(folder, parameters, nominal_drive):
    """Driver short-circuit transconductance, complex, against the per-side step of its stepped drive, with the input
    common mode held where the loop sets it at the nominal level, since the loop cannot follow the envelope."""
    header, netlist = (folder / "header.spice").resolve(), (folder / "cells.spice").resolve()
    cells = model_bench.netlist_cells(netlist)
    deck.run("benches/model_drive.sp", folder, "record_drive", header, netlist, cells, {"drive": f"{nominal_drive:.6g}"})
    _, shift = blocks.large_signal(folder)
    drives, values = [], []
    for scale in DRIVE_SCALES:
        drive = scale * nominal_drive
        deck.run("benches/model_drive.sp", folder, "record_drive", header, netlist, cells,
                 {"drive": f"{drive:.6g}", "follow": "0", "fixed": f"{shift * 1e-3:.6g}"})
        vectors = blocks.read_raw(folder, "driver_large")
        time = blocks.raw_vector(vectors, "time", folder, "driver_large")
        start = time[-1] - blocks.PERIODS / measure.LO_HZ
        current, current_phase = measure.fundamental(time, blocks.raw_vector(vectors, "current", folder, "driver_large"), start, blocks.PERIODS)
        voltage, voltage_phase = measure.fundamental(time, blocks.raw_vector(vectors, "input", folder, "driver_large"), start, blocks.PERIODS)
        drives.append(drive)
        values.append(current / voltage * numpy.exp(1j * (current_phase - voltage_phase)))
    return numpy.array(drives), numpy.array(values)


def buffer_transfer(folder):
    header, netlist = (folder / "header.spice").resolve(), (folder / "cells.spice").resolve()
    deck.run("benches/model_transfer.sp", folder, "record_transfer", header, netlist, model_bench.netlist_cells(netlist))
    vectors = blocks.read_raw(folder, "buffer_transfer")
    return (blocks.raw_vector(vectors, "source_level", folder, "buffer_transfer"),
            blocks.raw_vector(vectors, "output_level", folder, "buffer_transfer"))


def envelope_spectrum(i_levels, q_levels, buffer, mixer, driver, load):
    """Output sideband amplitudes at LO + k times the baseband, k from -7 to 7, of a quasi-static envelope.

    buffer is its static transfer, mixer the output phasors of unit open-circuit I and Q levels, driver the
    describing function against the per-side step, and load the driver's output admittance with its load."""
    source, output = buffer
    i_open = numpy.interp(i_levels, source, output)
    q_open = numpy.interp(q_levels, source, output)
    drive = i_open * mixer[0] + q_open * mixer[1]
    steps, transconductance = driver
    step = numpy.abs(drive) / (2 * model.IDEAL_MIXER)
    if numpy.max(step) > steps[-1] * 1.0001:
        raise model.ModelError("the envelope drives the driver beyond its describing function's runs")
    gm = numpy.interp(step, steps, transconductance.real) + 1j * numpy.interp(step, steps, transconductance.imag)
    rf = gm * drive / load
    angle = 2 * math.pi * numpy.arange(len(rf)) / len(rf)
    return {order: abs(numpy.mean(rf * numpy.exp(-1j * order * angle))) for order in range(-7, 8)}


def spectrum(runs, out):
    from matplotlib import pyplot

    out = Path(out)
    folder = corner_folder(runs, "tt")
    parameters = blocks.read(folder, folder / "cells.spice")
    parameters.large_transconductance, _ = blocks.large_signal(folder)

    # mixer phasors of unit I and Q levels
    states = model.mixer_states(parameters, [0.5, -0.5, 0.0, 0.0], fed=False)
    i_phasor = model.phasor(states[:, 4] - states[:, 5])
    states = model.mixer_states(parameters, [0.0, 0.0, 0.5, -0.5], fed=False)
    q_phasor = model.phasor(states[:, 4] - states[:, 5])

    buffer = buffer_transfer(folder)
    nominal = abs(i_phasor) * parameters.buffer_gain * parameters.level / (2 * model.IDEAL_MIXER)
    driver = describing_function(folder, parameters, nominal)
    load = parameters.output_admittance + parameters.load_admittance

    # sidebands of a 100 mV peak baseband, a single sideband and then two tones
    angle = 2 * math.pi * numpy.arange(ENVELOPE_POINTS) / ENVELOPE_POINTS
    level = parameters.level
    cases = {
        "single sideband, I = cos, Q = sin": envelope_spectrum(level * numpy.cos(angle), level * numpy.sin(angle), buffer, (i_phasor, q_phasor), driver, load),
        "two tones, I = cos, Q = 0": envelope_spectrum(level * numpy.cos(angle), 0 * angle, buffer, (i_phasor, q_phasor), driver, load),
    }

    figure, panels = pyplot.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    with open(out / "spectrum.csv", "w", newline="") as file:
        file.write("# written by ravdrive/records.py (make spectrum) from the model bench run at tt\n")
        table = csv.writer(file)
        table.writerow(["case", "offset_mhz", "amplitude_v", "dbc"])
        for panel, (name, lines) in zip(panels, cases.items()):
            largest = max(lines.values())
            offsets = [order * BASEBAND_HZ / 1e6 for order in lines]
            levels = [20 * math.log10(max(value, 1e-12) / largest) for value in lines.values()]
            for offset, value, relative in zip(offsets, lines.values(), levels):
                table.writerow([name, f"{offset:g}", f"{value:.4g}", f"{relative:.2f}"])
            panel.vlines(offsets, -160, levels)
            panel.plot(offsets, levels, "o", markersize=3)
            panel.set_title(name, fontsize=9)
            panel.set_xlabel("offset from the 915 MHz LO (MHz)")
            panel.set_ylim(-140, 5)
            panel.grid(alpha=0.3)
        panels[0].set_ylabel("dBc")
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")
    print(f"wrote {out / 'spectrum.csv'} and {out / 'spectrum.png'}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.records")
    parser.add_argument("record", choices=["band", "spectrum"])
    parser.add_argument("runs", help="the --out folder of the model bench runs")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--transistors", help="make ranges' CSV, whose flo rows give transistor gains at the band edges")
    options = parser.parse_args(arguments)
    try:
        if options.record == "band":
            band(options.runs, options.out, options.transistors)
        else:
            spectrum(options.runs, options.out)
    except (model.ModelError, deck.DeckError, measure.MeasureError, OSError) as error:
        print(f"{options.record} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
