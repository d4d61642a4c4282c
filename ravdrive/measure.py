"""Figures of the slice benches, read from ngspice raw files and printed as 'name = value'."""

import argparse
import math
import sys

import numpy

from . import rawfile

LO_HZ = 915e6


class MeasureError(ValueError):
    pass


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"the raw file has no vector {name}") from None


def window(time, start, periods, frequency=LO_HZ):
    """Start and stop of a window of a whole number of LO periods that the run covers."""
    stop = start + periods / frequency
    if periods < 1 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"a window of {periods} periods from {start * 1e9:.3f} ns lies outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return start, stop


def _inside(time, values, start, stop):
    """The samples in [start, stop], with both ends interpolated, so that the integrals cover the window exactly."""
    keep = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[keep], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[keep], [numpy.interp(stop, time, values)]))
    return points, samples


def mean(time, values, start, stop):
    points, samples = _inside(time, values, start, stop)
    return numpy.trapezoid(samples, points) / (stop - start)


def fundamental(time, values, start, periods, frequency=LO_HZ):
    """Amplitude and phase (radians) of the component at frequency, for values = A cos(2 pi f t + phase)."""
    start, stop = window(time, start, periods, frequency)
    points, samples = _inside(time, values, start, stop)
    angle = 2 * math.pi * frequency * points
    span = stop - start
    in_phase = 2 / span * numpy.trapezoid(samples * numpy.cos(angle), points)
    quadrature = 2 / span * numpy.trapezoid(samples * numpy.sin(angle), points)
    return math.hypot(in_phase, quadrature), math.atan2(-quadrature, in_phase)


def gain_db(time, difference, level, start, periods, frequency=LO_HZ):
    if abs(level) < 1e-6:
        raise MeasureError(f"the baseband level {level:g} V is too small to divide by")
    amplitude, _ = fundamental(time, difference, start, periods, frequency)
    if not amplitude > 0:
        raise MeasureError(f"no RF at the output, or a garbled one (amplitude {amplitude:g})")
    return 20 * math.log10(amplitude / abs(level))


def crossing(time, values, level, after=0.0, rising=True):
    """First time after 'after' that values pass through level in the given direction, interpolated."""
    above = values >= level
    passes = ~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]
    for index in numpy.flatnonzero(passes):
        if time[index + 1] > after:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")


def settled_time(time, values, reference, band, after=0.0):
    """Time after 'after' from which values stay within band of reference."""
    outside = numpy.flatnonzero((numpy.abs(values - reference) > band) & (time > after))
    if len(outside) == 0:
        return after
    if outside[-1] == len(time) - 1:
        raise MeasureError(f"the signal ends {abs(values[-1] - reference) * 1e3:.3g} mV from its settled value")
    return time[outside[-1] + 1]


def worst_deviation(gains, reference):
    """The largest absolute distance of any gain from the reference, in the same unit."""
    gains = list(gains)
    if not gains:
        raise MeasureError("no gains to judge")
    return max(abs(gain - reference) for gain in gains)


def gain_track(time, difference, level, start, stop, periods, frequency=LO_HZ):
    """Gain of each window of 'periods' LO periods from start until the last whole window before stop."""
    gains, step = [], periods / frequency
    while start + step <= stop + 1e-15:
        gains.append(gain_db(time, difference, level, start, periods, frequency))
        start += step
    return gains


def run_constant(vectors, name):
    """A value that the deck writes into the raw file as a vector that holds it at every point."""
    values = vector(vectors, name)
    if len(values) == 0 or not numpy.all(numpy.isfinite(values)) or numpy.ptp(values) > 1e-9 * abs(values[0]):
        raise MeasureError(f"the raw file's {name} is not one finite value")
    return float(values[0])


def settled_slice(time, rf, common, end, frequency, windows, periods, tolerance_mv, tolerance_db):
    """Fail unless the DC error and the gain of the windows that end at 'end' agree, as the slice deck's stop demands."""
    step = periods / frequency
    first, _ = window(time, end - windows * step, windows * periods, frequency)
    bounds = [first + index * step for index in range(windows + 1)]
    errors = [mean(time, common, bounds[index], bounds[index + 1]) * 1e3 for index in range(windows)]
    span = f"the {windows} windows of {periods} periods that end at {end * 1e9:.1f} ns"
    if max(errors) - min(errors) > tolerance_mv:
        raise MeasureError(f"the DC error still moves by {max(errors) - min(errors):.3f} mV over {span}")
    amplitudes = [fundamental(time, rf, bounds[index], periods, frequency)[0] for index in range(windows)]
    if min(amplitudes) <= 0:
        raise MeasureError("no RF at the output")
    spread = 20 * math.log10(max(amplitudes) / min(amplitudes))
    if spread > tolerance_db:
        raise MeasureError(f"the gain still moves by {spread:.4f} dB over {span}")


def slice_figures(vectors, periods, settled_windows=3, settled_periods=32, tolerance_mv=0.5, tolerance_db=0.01):
    """Gain, DC error and power of the slice, with the gain split into buffer, mixer and driver terms."""
    time = vector(vectors, "time")
    frequency = run_constant(vectors, "frequency")
    if frequency <= 0:
        raise MeasureError(f"the LO frequency {frequency:g} Hz is not positive")
    end = run_constant(vectors, "window_end")
    start = time[-1] - periods / frequency
    rf_p, rf_n = vector(vectors, "rfp"), vector(vectors, "rfn")
    level = mean(time, vector(vectors, "srcp") - vector(vectors, "srcn"), start, time[-1])

    # the run must end settled
    # The slice deck stops once the same windows agree within the same tolerances, so this fails only a run that
    # reached its longest time unsettled.
    settled_slice(time, rf_p - rf_n, (rf_p + rf_n) / 2 - vector(vectors, "vm"), end, frequency, settled_windows,
                  settled_periods, tolerance_mv, tolerance_db)

    common = mean(time, (rf_p + rf_n) / 2, start, time[-1])
    supply = mean(time, vector(vectors, "vdd"), start, time[-1])
    current = mean(time, vector(vectors, "ivdd"), start, time[-1])
    ip, in_ = vector(vectors, "ip"), vector(vectors, "in")
    qp, qn = vector(vectors, "qp"), vector(vectors, "qn")
    ip_in = mean(time, ip - in_, start, time[-1])
    if abs(ip_in) < 1e-6:
        raise MeasureError("no I level at the buffer output")
    mixer, _ = fundamental(time, vector(vectors, "mxp") - vector(vectors, "mxn"), start, periods, frequency)
    rf, _ = fundamental(time, rf_p - rf_n, start, periods, frequency)
    if mixer <= 0 or rf <= 0:
        raise MeasureError("no RF at the mixer or driver output")
    ideal = 2 * math.sqrt(2) / math.pi * abs(ip_in)
    return {
        "gain_db": gain_db(time, rf_p - rf_n, level, start, periods, frequency),
        "dc_error_mv": abs(common - mean(time, vector(vectors, "vm"), start, time[-1])) * 1e3,
        "supply_mw": abs(current) * supply * 1e3,
        "mixer_ratio": mixer / ideal,
        "buffer_db": 20 * math.log10(abs(ip_in / level)),
        "mixer_db": 20 * math.log10(mixer / ideal * 2 * math.sqrt(2) / math.pi),
        "driver_db": 20 * math.log10(rf / mixer),
        "i_level_mv": ip_in * 1e3,
        "iq_common_mv": mean(time, (qp + qn - ip - in_) / 2, start, time[-1]) * 1e3,
    }


def settled_wake_gain(vectors, periods, ready, settled_windows=3, tolerance_db=0.05):
    """Output difference, static level and settled gain of a wake run, the gain taken over its last windows, which
    must start after READY and agree within the tolerance."""
    time = vector(vectors, "time")
    rf = vector(vectors, "rfp") - vector(vectors, "rfn")
    span = settled_windows * periods / LO_HZ
    settled_start = time[-1] - span
    if settled_start < ready:
        raise MeasureError(f"the run ends {(time[-1] - ready) * 1e9:.1f} ns after READY, less than the {span * 1e9:.1f} ns that the settled gain needs")
    level = mean(time, vector(vectors, "srcp") - vector(vectors, "srcn"), settled_start, time[-1])
    tail = gain_track(time, rf, level, settled_start, time[-1], periods)
    if max(tail) - min(tail) > tolerance_db:
        raise MeasureError(f"the gain still moves by {max(tail) - min(tail):.3f} dB over the last {span * 1e9:.0f} ns of the run")
    return rf, level, gain_db(time, rf, level, settled_start, settled_windows * periods)


def wake_events(vectors):
    """Times at which en rises and precharge then falls."""
    time = vector(vectors, "time")
    supply = float(numpy.max(vector(vectors, "vdd")))
    enable = crossing(time, vector(vectors, "en"), supply / 2)
    release = crossing(time, vector(vectors, "precharge"), supply / 2, enable, rising=False)
    return enable, release


def wake_figures(vectors, periods, settled_windows=3, tolerance_db=0.05, band=2e-3):
    """READY time and the worst gain from READY onwards against the gain of the last windows, which must be settled."""
    time = vector(vectors, "time")
    supply = float(numpy.max(vector(vectors, "vdd")))
    enable, release = wake_events(vectors)
    ready = crossing(time, vector(vectors, "ready"), supply / 2, enable)
    rf, level, settled = settled_wake_gain(vectors, periods, ready, settled_windows, tolerance_db)
    gains = gain_track(time, rf, level, ready, time[-1], periods)
    figures = {"ready_ns": (ready - enable) * 1e9, "gain_error_db": worst_deviation(gains, settled)}

    # bias lines before precharge release, and the low-pass at release
    lpf, vm = vector(vectors, "lpf"), vector(vectors, "vm")
    figures["lpf_release_mv"] = abs(numpy.interp(release, time, lpf - vm)) * 1e3
    figures["release_ns"] = (release - enable) * 1e9
    settled_at = []
    before = time <= release
    for name in ("bias", "vm"):
        values = vector(vectors, name)
        settled_at.append(settled_time(time[before], values[before], numpy.interp(release, time, values), band, enable))
    figures["bias_settled_ns"] = (max(settled_at) - enable) * 1e9
    return figures


def count_errors(vectors, periods, counts, clock=20e-9, settled_windows=3, tolerance_db=0.05):
    """Gain error that each wake_count would give with no floor, from one run that lasts past the latest of them.

    READY is taken at precharge fall + clock x count, and each error is worked out as wake_figures does it from the
    real READY, the gain windows from that time to the end of the run against the settled gain."""
    counts = list(counts)
    if not counts or min(counts) < 0:
        raise MeasureError(f"no wake counts to judge in {counts}")
    time = vector(vectors, "time")
    _, release = wake_events(vectors)
    latest = release + clock * max(counts)
    rf, level, settled = settled_wake_gain(vectors, periods, latest, settled_windows, tolerance_db)
    errors = {}
    for count in counts:
        gains = gain_track(time, rf, level, release + clock * count, time[-1], periods)
        errors[count] = worst_deviation(gains, settled)
    return errors


def gain_after_enable(vectors, periods, settled_periods, settled_windows=3, tolerance_db=0.05):
    """Start of each window of 'periods' LO periods after en, in ns, and its gain less the settled gain of windows
    of 'settled_periods', in dB."""
    time = vector(vectors, "time")
    enable, release = wake_events(vectors)
    rf, level, settled = settled_wake_gain(vectors, settled_periods, release, settled_windows, tolerance_db)
    gains = gain_track(time, rf, level, enable, time[-1], periods)
    step = periods / LO_HZ
    return [(index * step * 1e9, gain - settled) for index, gain in enumerate(gains)]


def smallest_count(errors, limit):
    """Smallest count from which every larger count meets the limit in every run, from {run: {count: error}}, or
    None when the largest count fails somewhere."""
    if not errors:
        raise MeasureError("no runs to judge")
    counts = sorted(next(iter(errors.values())))
    if any(sorted(run) != counts for run in errors.values()):
        raise MeasureError("the runs do not hold the same wake counts")
    worst = {count: max(run[count] for run in errors.values()) for count in counts}
    smallest = None
    for count in reversed(counts):
        if worst[count] > limit:
            break
        smallest = count
    return smallest


def show(figures):
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a number")
            print(f"{name} = {value:.6g}")


def read(text, source):
    """The figures that show printed, one value a name; every line that is not 'name = number' fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip().isidentifier():
            raise MeasureError(f"{source}: unparsed line '{line}'")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: '{value}' is not a number") from None
        if not math.isfinite(figures[name.strip()]):
            raise MeasureError(f"{source}: {name.strip()} is not finite")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.measure")
    parser.add_argument("bench", choices=["slice", "wake"])
    parser.add_argument("raw")
    parser.add_argument("--periods", type=int, default=64, help="LO periods in each gain window")
    parser.add_argument("--settled-windows", type=int, default=3, help="gain windows at the end of a wake run that must agree")
    options = parser.parse_args(arguments)
    try:
        vectors = rawfile.read(options.raw)
        if options.bench == "slice":
            show(slice_figures(vectors, options.periods))
        else:
            show(wake_figures(vectors, options.periods, options.settled_windows))
    except (rawfile.RawFileError, MeasureError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
