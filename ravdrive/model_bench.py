"""The model bench: block runs and one slice run at the corner that signoff sets, the model's terms beside the slice's."""

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from . import blocks, deck, measure, model, rawfile

CONFIGURATION = "signoff/ravdrive.toml"


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return [os.environ[name] for name in names]


def netlist_cells(netlist):
    """Every subcircuit that signoff's netlist defines, which the decks' own copies must give way to."""
    return re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())


def figures(text, source):
    try:
        return measure.read(text, source)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def slice_bench(configuration=CONFIGURATION):
    """Deck and post command of the slice bench, read from the configuration as they stand."""
    with open(configuration, "rb") as file:
        settings = tomllib.load(file)
    for bench in settings.get("bench", []):
        if bench.get("name") == "slice":
            if "deck" not in bench or "post" not in bench:
                raise BenchError(f"the slice bench of {configuration} has no deck or no post")
            return bench["deck"], bench["post"]
    raise BenchError(f"{configuration} has no slice bench")


def agreement(model_db, transistor_db):
    """The absolute difference of the model's gain from the transistor slice's."""
    return abs(model_db - transistor_db)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def slice_level(folder):
    """The static differential level of the slice run's baseband sources, which the model takes as its own."""
    vectors = rawfile.read(Path(folder) / "slice.raw")
    time = measure.vector(vectors, "time")
    level = measure.mean(time, measure.vector(vectors, "srcp") - measure.vector(vectors, "srcn"), time[0], time[-1])
    if level <= 1e-3:
        raise BenchError(f"the slice run's baseband level is {level * 1e3:.3g} mV")
    return level


def run_slice(folder, header, netlist, cells):
    deck_path, post = slice_bench()
    deck.run(deck_path, folder, "slice", header, netlist, cells)
    command = post.replace("$SIGNOFF_DIR", str(folder)).replace("${SIGNOFF_DIR}", str(folder))
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], capture_output=True, text=True)
    (Path(folder) / "slice_post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the slice measure failed: {done.stderr.strip() or done.stdout.strip()}")
    values = figures(done.stdout, "the slice measure")
    for name in ("gain_db", "buffer_db", "mixer_db", "driver_db", "dc_error_mv"):
        if name not in values:
            raise BenchError(f"the slice measure printed no {name}")
    return values


def large_signal(folder, header, netlist, cells, drive):
    """Short-circuit transconductance of the driver at the signal level, and the loop's input shift in mV."""
    deck.run("benches/model_drive.sp", folder, "model_drive", header, netlist, cells, {"drive": f"{drive:.6g}"})
    return blocks.large_signal(folder)


def run(folder, header, netlist):
    folder = Path(folder)
    cells = netlist_cells(netlist)
    seconds = {}

    def timed(name, step):
        started = cpu_seconds()
        value = step()
        seconds[name] = cpu_seconds() - started
        return value

    # slice run, first, for the baseband level that its deck sets
    transistors = timed("slice", lambda: run_slice(folder, header, netlist, cells))
    level = slice_level(folder)

    # block runs
    timed("driver", lambda: deck.run("benches/model_driver.sp", folder, "model_driver", header, netlist, cells))
    timed("buffer", lambda: deck.run("benches/model_buffer.sp", folder, "model_buffer", header, netlist, cells,
                                     {"baseband": f"{level:.6g}"}))
    resistance, capacitance = blocks.buffer_output(folder)
    timed("mixer", lambda: deck.run("benches/mixer.sp", folder, "mixer", header, netlist, cells,
                                    {"rbuffer": f"{resistance:.6g}", "cbuffer": f"{capacitance:.6g}"}))
    parameters = blocks.read(folder, netlist, level=level)

    # driver at the signal level
    # The stepped drive has the fundamental of the model's mixer output, and the loop stand-in sets its bias.
    buffer_db, mixer_db, _ = model.buffer_and_mixer(parameters)
    output = parameters.level * 10 ** ((buffer_db + mixer_db) / 20)
    transconductance, shift = timed("drive", lambda: large_signal(folder, header, netlist, cells, output / (2 * model.IDEAL_MIXER)))
    parameters.large_transconductance = transconductance
    parameters.large_shift = shift * 1e-3

    terms = model.terms(parameters, blocks.MIXER_LEVEL)
    bench_ratio, _ = blocks.mixer_ratio(folder)
    result = {
        "gain_db": terms.gain_db,
        "error_db": agreement(terms.gain_db, transistors["gain_db"]),
        "buffer_db": terms.buffer_db,
        "mixer_db": terms.mixer_db,
        "driver_db": terms.driver_db,
        "driver_small_db": terms.driver_small_db,
        "slice_gain_db": transistors["gain_db"],
        "slice_buffer_db": transistors["buffer_db"],
        "slice_mixer_db": transistors["mixer_db"],
        "slice_driver_db": transistors["driver_db"],
        "mixer_ratio": terms.mixer_ratio,
        "mixer_block_ratio": bench_ratio,
        "mixer_block_model_ratio": terms.bench_mixer_ratio,
        "driver_shift_mv": shift,
        "dc_error_mv": terms.dc_error_mv,
        "slice_dc_error_mv": transistors["dc_error_mv"],
        "loop_gain_db": terms.loop_gain_db,
        "gain_sigma_db": terms.gain_sigma_db,
        "level_mv": level * 1e3,
    }
    result.update({f"sigma_{name}_db": value for name, value in terms.sigma_items.items()})
    result.update({f"{name}_cpu_s": value for name, value in seconds.items()})
    return result


def main():
    try:
        folder, header, netlist, _ = environment()
        result = run(folder, header, netlist)
    except (BenchError, deck.DeckError, model.ModelError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    measure.show(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
