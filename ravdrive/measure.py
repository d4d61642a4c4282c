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
    if amplitude <= 0:
        raise MeasureError("no RF at the output")
    return 20 * math.log10(amplitude / abs(level))


def crossing(time, values, level, after=0.0):
    """First time after 'after' that values rise through level, interpolated."""
    above = values >= level
    for index in numpy.flatnonzero(~above[:-1] & above[1:]):
        if time[index + 1] > after:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise MeasureError(f"the signal never rises through {level:g}")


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


def slice_figures(vectors, periods):
    time = vector(vectors, "time")
    start = time[-1] - periods / LO_HZ
    rf_p, rf_n = vector(vectors, "rfp"), vector(vectors, "rfn")
    level = mean(time, vector(vectors, "srcp") - vector(vectors, "srcn"), start, time[-1])
    common = mean(time, (rf_p + rf_n) / 2, start, time[-1])
    supply = mean(time, vector(vectors, "vdd"), start, time[-1])
    current = mean(time, vector(vectors, "ivdd"), start, time[-1])
    ip_in = mean(time, vector(vectors, "ip") - vector(vectors, "in"), start, time[-1])
    mixer, _ = fundamental(time, vector(vectors, "mxp") - vector(vectors, "mxn"), start, periods)
    return {
        "gain_db": gain_db(time, rf_p - rf_n, level, start, periods),
        "dc_error_mv": abs(common - mean(time, vector(vectors, "vm"), start, time[-1])) * 1e3,
        "supply_mw": abs(current) * supply * 1e3,
        "mixer_ratio": mixer / (2 * math.sqrt(2) / math.pi * abs(ip_in)),
    }


def wake_figures(vectors, copies, periods, settled_periods):
    time = vector(vectors, "time")
    supply = float(numpy.max(vector(vectors, "vdd")))
    enable = crossing(time, vector(vectors, "en"), supply / 2)
    figures = {"ready_ns": [], "gain_error_db": []}
    for copy in range(1, copies + 1):
        rf = vector(vectors, f"rfp{copy}") - vector(vectors, f"rfn{copy}")
        settled_start = time[-1] - settled_periods / LO_HZ
        level = mean(time, vector(vectors, f"srcp{copy}") - vector(vectors, f"srcn{copy}"), settled_start, time[-1])
        settled = gain_db(time, rf, level, settled_start, settled_periods)
        ready = crossing(time, vector(vectors, f"ready{copy}"), supply / 2, enable)
        gains = gain_track(time, rf, level, ready, settled_start, periods)
        figures["ready_ns"].append((ready - enable) * 1e9)
        figures["gain_error_db"].append(worst_deviation(gains, settled))
    return figures


def show(figures):
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a number")
            print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ravdrive.measure")
    parser.add_argument("bench", choices=["slice", "wake"])
    parser.add_argument("raw")
    parser.add_argument("--periods", type=int, default=64, help="LO periods in each gain window")
    parser.add_argument("--copies", type=int, default=3, help="slices in the wake deck")
    parser.add_argument("--settled-periods", type=int, default=128)
    options = parser.parse_args(arguments)
    try:
        vectors = rawfile.read(options.raw)
        if options.bench == "slice":
            show(slice_figures(vectors, options.periods))
        else:
            show(wake_figures(vectors, options.copies, options.periods, options.settled_periods))
    except (rawfile.RawFileError, MeasureError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
