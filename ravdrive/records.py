"""Long records outside CI: the model's gain over the LO band and its two-tone sideband spectrum, and the gain
error of every wake_count from wake runs with the loop offsets.

The model's records read the folders of model bench runs (signoff sim ... model --out FOLDER), whose header, netlist
and block runs they reuse. The spectrum runs a few more block decks in the typical corner's folder."""

import argparse
import csv
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import blocks, deck, measure, model, model_bench, rawfile, ranges

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
BAND = numpy.arange(700e6, 1000e6 + 1, 25e6)
BASEBAND_HZ = 2e6
ENVELOPE_POINTS = 64
DRIVE_SCALES = [0.1, 0.4, 0.7, 0.9, 1.0, 1.1, 1.3, 1.6]
WAKE_SIGNS = ["-1", "1"]
WAKE_COUNTS = range(16)
WAKE_COUNT = 15
WAKE_WINDOWS = 6
WAKE_PERIODS = 32
TRACK_PERIODS = 4
WAKE_LIMIT_DB = 0.5
WAKE_RECORDS = ["release_ns", "ready_ns", "ready_error_db", "count_error_db", "track_db"]


class RecordError(ValueError):
    pass


def sequencer_floor(path="rtl/ravdrive_seq.sv"):
    """The RTL's wake_count floor, from its FLOOR parameter."""
    path = Path(path)
    match = re.search(r"parameter\s+int\s+FLOOR\s*=\s*(\d+)", path.read_text()) if path.is_file() else None
    if match is None:
        raise RecordError(f"{path}: no FLOOR parameter")
    return int(match.group(1))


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


def wake_simulate(out, jobs, commit):
    """The wake_offset bench at wake_count 15 at every corner and offset sign, 'jobs' runs at a time."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "commit").write_text(commit + "\n")
    command = ["signoff", "sim", "signoff/ravdrive.toml", "wake_offset", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(jobs), "--at", f"wake_count={WAKE_COUNT}", "--at", f"offset_sign={','.join(WAKE_SIGNS)}",
               "--at", f"windows={WAKE_WINDOWS}", "--out", str(out / "runs")]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=False)


def wake_folder(runs, corner, sign):
    """The run folder of one corner and offset sign; signoff writes the --at values with or without '.0'."""
    base = Path(runs) / "runs" / "spec" / "wake_offset"
    pattern = re.compile(rf"{re.escape(corner)}_offset_sign_{re.escape(sign)}(\.0)?_wake_count_{WAKE_COUNT}(\.0)?"
                         rf"_windows_{WAKE_WINDOWS}(\.0)?")
    folders = [folder for folder in base.glob(f"{corner}_*") if pattern.fullmatch(folder.name)] if base.is_dir() else []
    if len(folders) != 1:
        raise RecordError(f"{base}: {len(folders)} runs of {corner} with offset_sign {sign} at wake_count {WAKE_COUNT}")
    return folders[0]


def wake_collect(runs):
    """Rows of wake.csv from each run's raw file and its bench measure, and the netlist that the runs simulate."""
    rows, netlists = [], set()
    for corner in CORNERS:
        for sign in WAKE_SIGNS:
            folder = wake_folder(runs, corner, sign)
            post = folder / "post.log"
            if not post.is_file():
                raise RecordError(f"{post}: no post log, so the run or its measure did not finish")
            printed = measure.read(post.read_text(), post)
            if "ready_ns" not in printed or "gain_error_db" not in printed:
                raise RecordError(f"{post}: no ready_ns or gain_error_db")
            vectors = rawfile.read(folder / "wake.raw")
            enable, release = measure.wake_events(vectors)
            errors = measure.count_errors(vectors, WAKE_PERIODS, WAKE_COUNTS)
            track = measure.gain_after_enable(vectors, TRACK_PERIODS, WAKE_PERIODS)
            netlists.add(deck.describe(deck.netlist_sources(folder / "cells.spice")))

            def row(record, at, value):
                rows.append({"corner": corner, "offset_sign": sign, "record": record, "at": at, "value": value})

            row("release_ns", "", (release - enable) * 1e9)
            row("ready_ns", "", printed["ready_ns"])
            row("ready_error_db", "", printed["gain_error_db"])
            for count, error in errors.items():
                row("count_error_db", str(count), error)
            for start, gain in track:
                row("track_db", f"{start:.2f}", gain)
    if len(netlists) != 1:
        raise RecordError(f"the wake runs simulate different netlists: {sorted(netlists)}")
    return rows, netlists.pop()


def write_wake_csv(rows, commit, netlist):
    text = io.StringIO()
    text.write(f"# generated by make wake (ravdrive/records.py) from wake_offset bench runs at commit {commit}, "
               f"wake_count={WAKE_COUNT}, windows={WAKE_WINDOWS}, offset_sign -1 and 1, {netlist}\n")
    writer = csv.DictWriter(text, ["corner", "offset_sign", "record", "at", "value"], lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({**row, "value": f"{row['value']:.6g}"})
    return text.getvalue()


def read_wake(path):
    """wake.csv as its header line and {(corner, sign): {record: value, or {at: value}}}, every corner, sign, record
    and count present and every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record, run make wake")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by make wake"):
        raise RecordError(f"{path}: no header line naming the run")
    runs = {}
    for row in csv.DictReader(lines[1:]):
        try:
            key = (row["corner"], row["offset_sign"])
            value = float(row["value"])
            record, at = row["record"], row["at"]
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: unreadable row {row}") from None
        if key[0] not in CORNERS or key[1] not in WAKE_SIGNS or record not in WAKE_RECORDS or not math.isfinite(value):
            raise RecordError(f"{path}: unexpected row {row}")
        run = runs.setdefault(key, {})
        if record in ("count_error_db", "track_db"):
            try:
                position = int(at) if record == "count_error_db" else float(at)
            except ValueError:
                raise RecordError(f"{path}: unreadable row {row}") from None
            run.setdefault(record, {})[position] = value
        else:
            run[record] = value
    for corner in CORNERS:
        for sign in WAKE_SIGNS:
            run = runs.get((corner, sign))
            if run is None or any(record not in run for record in WAKE_RECORDS):
                raise RecordError(f"{path}: no complete record of {corner} with offset_sign {sign}")
            if sorted(run["count_error_db"]) != list(WAKE_COUNTS):
                raise RecordError(f"{path}: {corner} with offset_sign {sign} lacks some of the counts 0 to {max(WAKE_COUNTS)}")
    return lines[0].lstrip("# "), runs


def wake_plot(runs, floor, path):
    from matplotlib import pyplot

    figure, (track_axes, count_axes) = pyplot.subplots(1, 2, figsize=(8.8, 3.8), dpi=100)
    colors = dict(zip(CORNERS, pyplot.rcParams["axes.prop_cycle"].by_key()["color"]))
    for (corner, sign), run in runs.items():
        style = "-" if sign == "1" else "--"
        starts = sorted(run["track_db"])
        track_axes.plot([start + TRACK_PERIODS / measure.LO_HZ * 0.5e9 for start in starts],
                        [run["track_db"][start] for start in starts], style, color=colors[corner], linewidth=1,
                        label=f"{corner}, offset_sign {sign}")
        counts = sorted(run["count_error_db"])
        count_axes.semilogy(counts, [run["count_error_db"][count] for count in counts], style + "o", markersize=3,
                            color=colors[corner], linewidth=1)
    release = max(run["release_ns"] for run in runs.values())
    for time, name in ((release, "precharge falls"), (release + 20 * floor, f"READY, floor {floor}"),
                       (release + 20 * WAKE_COUNT, "READY, count 15")):
        track_axes.axvline(time, color="black", linewidth=0.7, linestyle=":")
        track_axes.text(time + 3, 2.8, name, fontsize=7, rotation=90, va="top")
    track_axes.axhspan(-WAKE_LIMIT_DB, WAKE_LIMIT_DB, color="grey", alpha=0.15)
    track_axes.set_ylim(-6, 3)
    track_axes.set_xlabel(f"time after en (ns), windows of {TRACK_PERIODS} LO periods")
    track_axes.set_ylabel("gain less settled gain (dB)")
    track_axes.legend(fontsize=6, ncol=2, loc="lower right")
    count_axes.axhline(WAKE_LIMIT_DB, color="black", linewidth=0.8, linestyle="--")
    count_axes.axvline(floor, color="black", linewidth=0.7, linestyle=":")
    count_axes.set_xticks(list(WAKE_COUNTS)[::3])
    count_axes.set_xlabel("wake_count, READY at precharge fall + 20 ns x count")
    count_axes.set_ylabel("gain error from READY on (dB)")
    for axes in (track_axes, count_axes):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def wake(runs, out, jobs, collect_only):
    if not collect_only:
        wake_simulate(runs, jobs, ranges.commit_of(Path.cwd()))
    commit_file = Path(runs) / "commit"
    if not commit_file.is_file():
        raise RecordError(f"{commit_file}: no record of the commit that the runs simulate")
    rows, netlist = wake_collect(runs)
    out = Path(out)
    (out / "wake.csv").write_text(write_wake_csv(rows, commit_file.read_text().strip(), netlist))
    _, collected = read_wake(out / "wake.csv")
    wake_plot(collected, sequencer_floor(), out / "wake.png")
    print(f"wrote {out / 'wake.csv'} and {out / 'wake.png'}, smallest wake_count without the floor "
          f"{measure.smallest_count({key: run['count_error_db'] for key, run in collected.items()}, WAKE_LIMIT_DB)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.records")
    parser.add_argument("record", choices=["band", "spectrum", "wake"])
    parser.add_argument("runs", help="the --out folder of the model bench runs, or the wake runs' folder")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--transistors", help="make ranges' CSV, whose flo rows give transistor gains at the band edges")
    parser.add_argument("--jobs", type=int, default=2, help="wake runs at a time")
    parser.add_argument("--collect", action="store_true", help="only collect wake runs already made")
    options = parser.parse_args(arguments)
    try:
        if options.record == "band":
            band(options.runs, options.out, options.transistors)
        elif options.record == "spectrum":
            spectrum(options.runs, options.out)
        else:
            wake(options.runs, options.out, options.jobs, options.collect)
    except (model.ModelError, deck.DeckError, measure.MeasureError, rawfile.RawFileError, RecordError, OSError) as error:
        print(f"{options.record} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
