"""Conversion gain, bias error and gain sigma of the slice from parameters of its blocks."""

import math
from dataclasses import dataclass, field

import numpy

IDEAL_MIXER = 2 * math.sqrt(2) / math.pi

# hold node and LO phases of each switch, the positive output's four first
SWITCHES = [
    ("ip", "p", 0), ("qp", "p", 90), ("in", "p", 180), ("qn", "p", 270),
    ("in", "n", 0), ("qn", "n", 90), ("ip", "n", 180), ("qp", "n", 270),
]
HOLDS = ["ip", "in", "qp", "qn"]
OUTPUTS = ["p", "n"]

# the mixer bench's feed in series with the buffer resistance, as in benches/mixer.sp
FEED_INDUCTANCE = 100e-9
FEED_RESISTANCE = 200.0

# kit threshold mismatch, mV um
MISMATCH = {"pfet_01v8_lvt": 10.89, "pfet_01v8": 5.86, "nfet_01v8_lvt": 5.46, "nfet_01v8": 3.36}


class ModelError(ValueError):
    pass


@dataclass
class Switch:
    """Conductance of one transmission gate against its nmos gate and its pmos gate, the source at vm."""
    nmos_gate: numpy.ndarray
    nmos_conductance: numpy.ndarray
    pmos_gate: numpy.ndarray
    pmos_conductance: numpy.ndarray

    def conductance(self, gate, gateb):
        on = numpy.interp(gate, self.nmos_gate, self.nmos_conductance)
        on += numpy.interp(gateb, self.pmos_gate, self.pmos_conductance)
        return numpy.maximum(on, 0.0)


@dataclass
class Gates:
    """One LO period of the switch gate voltages, true and complement of each phase, on a uniform grid from 0."""
    period: float
    true: dict
    complement: dict

    def points(self):
        return len(self.true[0])

    def at(self, frequency):
        """The gates at another LO frequency, each edge kept and each pulse a quarter of the new period."""
        period = 1 / frequency
        return Gates(period=period,
                     true={phase: _stretch(values, self.period, period) for phase, values in self.true.items()},
                     complement={phase: _stretch(values, self.period, period) for phase, values in self.complement.items()})


def _crossings(values, period):
    """Rising and falling times of a periodic pulse through its middle level, one of each."""
    middle = (values.max() + values.min()) / 2
    above = values >= middle
    step = period / len(values)
    times = []
    for rising in (True, False):
        index = numpy.flatnonzero(~numpy.roll(above, 1) & above if rising else numpy.roll(above, 1) & ~above)
        if len(index) != 1:
            raise ModelError(f"a gate crosses its middle {'upwards' if rising else 'downwards'} {len(index)} times a period")
        before = values[index[0] - 1]
        fraction = (middle - before) / (values[index[0]] - before)
        times.append((index[0] - 1 + fraction) * step)
    return times


def _stretch(values, period, new_period):
    points = len(values)
    rising, falling = _crossings(values, period)
    high = (falling - rising) % period
    reach = 0.4 * min(high, period - high)
    old = numpy.arange(points) * period / points
    new = numpy.arange(points) * new_period / points
    scale = new_period / period
    result = numpy.empty(points)
    distances = [((new - edge * scale + new_period / 2) % new_period) - new_period / 2 for edge in (rising, falling)]
    nearest = numpy.where(numpy.abs(distances[0]) <= numpy.abs(distances[1]), 0, 1)
    for which, edge in enumerate((rising, falling)):
        chosen = nearest == which
        result[chosen] = numpy.interp((edge + numpy.clip(distances[which][chosen], -reach, reach)) % period,
                                      old, values, period=period)
    return result


@dataclass
class Blocks:
    frequency: float
    level: float
    buffer_gain: float
    buffer_resistance: float
    buffer_capacitance: float
    buffer_common_error: float
    correction_gain: float
    hold_capacitance: float
    output_capacitance: float
    switch: Switch
    gates: Gates
    input_admittance: complex
    transconductance: complex
    output_admittance: complex
    load_admittance: complex
    driver_common_gain: float
    driver_offset: float
    driver_sensitivity: float
    areas: dict = field(default_factory=dict)
    large_transconductance: float = None
    large_shift: float = 0.0


def driver_gain(blocks, small=False):
    """Gm / (Yout + j w CL) at the LO, each a per-side quantity of the differential driver.

    Gm is the short-circuit transconductance at the signal level and the loop's bias unless small is set, and
    then the small-signal one with the inputs at vm."""
    total = blocks.output_admittance + blocks.load_admittance
    if abs(total) == 0:
        raise ModelError("the driver output has no admittance")
    if small:
        return abs(blocks.transconductance) / abs(total)
    if blocks.large_transconductance is None or blocks.large_transconductance <= 0:
        raise ModelError("no transconductance at the signal level")
    return blocks.large_transconductance / abs(total)


def periodic(capacitance, conductance, current, period):
    """Periodic steady state of C dV/dt = -G(t) V + I(t) over one period of uniform points.

    The backward Euler rule stays stable for a switch whose time constant is far below a grid step, where the
    trapezoidal rule rings. The state at the start solves V0 = Phi V0 + psi, with Phi and psi the map of one period."""
    points, size, _ = conductance.shape
    if current.shape != (points, size):
        raise ModelError(f"{current.shape} sources for {points} points of {size} states")
    capacitance = numpy.diag(capacitance) / (period / points)
    transfer = numpy.eye(size)
    offset = numpy.zeros(size)
    maps = []
    for index in range(points):
        following = (index + 1) % points
        left = capacitance + conductance[following]
        forward = numpy.linalg.solve(left, capacitance)
        push = numpy.linalg.solve(left, current[following])
        maps.append((forward, push))
        transfer = forward @ transfer
        offset = forward @ offset + push
    start = numpy.linalg.solve(numpy.eye(size) - transfer, offset)
    states = [start]
    for forward, push in maps[:-1]:
        states.append(forward @ states[-1] + push)
    return numpy.array(states)


def _network(blocks, feed):
    """Capacitance, time-varying conductance and sources of the hold and output nodes, voltages about vm.

    The states are the four hold nodes and the two outputs, then for a fed network each feed's inner node and its
    inductor current. feed is None, or the open-circuit source levels of the four hold nodes, each behind the
    buffer resistance in series with FEED_INDUCTANCE and FEED_RESISTANCE in parallel."""
    size = 6 if feed is None else 14
    points = blocks.gates.points()
    conductance = numpy.zeros((points, size, size))
    nodes = HOLDS + OUTPUTS
    for hold, output, phase in SWITCHES:
        gate = blocks.switch.conductance(blocks.gates.true[phase], blocks.gates.complement[phase])
        a, b = nodes.index(hold), nodes.index(output)
        conductance[:, a, a] += gate
        conductance[:, b, b] += gate
        conductance[:, a, b] -= gate
        conductance[:, b, a] -= gate
    for index in (4, 5):
        conductance[:, index, index] += blocks.input_admittance.real
    capacitance = numpy.zeros(size)
    capacitance[:4] = blocks.hold_capacitance + blocks.buffer_capacitance
    capacitance[4:6] = blocks.output_capacitance + blocks.input_admittance.imag / (2 * math.pi * blocks.frequency)
    if numpy.any(capacitance[:6] <= 0):
        raise ModelError("a node of the mixer has no capacitance")
    current = numpy.zeros(size)
    if feed is not None:
        series = 1 / blocks.buffer_resistance
        for hold in range(4):
            inner, inductor = 6 + hold, 10 + hold
            conductance[:, hold, hold] += series
            conductance[:, hold, inner] -= series
            conductance[:, inner, hold] -= series
            conductance[:, inner, inner] += series + 1 / FEED_RESISTANCE
            conductance[:, inner, inductor] += 1
            conductance[:, inductor, inner] -= 1
            capacitance[inductor] = FEED_INDUCTANCE
            current[inner] = feed[hold] / FEED_RESISTANCE
            current[inductor] = -feed[hold]
    return conductance, capacitance, current


def phasor(values):
    """Complex amplitude of the first harmonic of one period sampled uniformly from 0."""
    angle = 2 * math.pi * numpy.arange(len(values)) / len(values)
    return 2 * numpy.mean(values * numpy.exp(-1j * angle))


def fundamental(values, period):
    """Amplitude of the first harmonic of one period sampled uniformly from 0."""
    return abs(phasor(values))


def mixer_response(blocks, sources, fed):
    """Hold means and the differential fundamental of the mixer output, the buffers given as sources."""
    states = mixer_states(blocks, sources, fed)
    return states.mean(axis=0)[:4], fundamental(states[:, 4] - states[:, 5], blocks.gates.period)


def mixer_states(blocks, sources, fed):
    """One period of the mixer network's states in its periodic steady state, the buffers given as sources.

    sources holds each buffer output's open-circuit level about vm. With fed, each hold node is fed as the mixer
    bench feeds it. Otherwise the buffers deliver the mean current of a period through their dc resistance, since
    their loop is far slower than the LO, and the hold capacitors carry the switching."""
    period = blocks.gates.period
    if blocks.buffer_resistance <= 0:
        raise ModelError("the buffer output resistance must be positive")
    if fed:
        conductance, capacitance, current = _network(blocks, sources)
        states = periodic(capacitance, conductance, numpy.tile(current, (conductance.shape[0], 1)), period)
    else:
        conductance, capacitance, _ = _network(blocks, None)
        points = conductance.shape[0]

        def solve(currents):
            current = numpy.zeros((points, 6))
            current[:, :4] = currents
            return periodic(capacitance, conductance, current, period)

        # the hold means are affine in the buffer currents, so the currents that meet the buffers' lines solve once
        base = solve(numpy.zeros(4))
        means = base.mean(axis=0)[:4]
        response = numpy.zeros((4, 4))
        for index in range(4):
            unit = numpy.zeros(4)
            unit[index] = 1e-3
            response[:, index] = (solve(unit).mean(axis=0)[:4] - means) / 1e-3
        currents = numpy.linalg.solve(blocks.buffer_resistance * numpy.eye(4) + response, numpy.array(sources) - means)
        states = solve(currents)
    return states


@dataclass
class Terms:
    buffer_db: float
    mixer_db: float
    driver_db: float
    driver_small_db: float
    mixer_ratio: float
    bench_mixer_ratio: float
    dc_error_mv: float
    loop_gain_db: float
    gain_sigma_db: float
    sigma_items: dict

    @property
    def gain_db(self):
        return self.buffer_db + self.mixer_db + self.driver_db


def buffer_and_mixer(blocks):
    """Buffer term from the mean I level at the hold nodes, mixer term from the output fundamental over that level."""
    open_level = blocks.buffer_gain * blocks.level
    holds, output = mixer_response(blocks, [open_level / 2, -open_level / 2, 0.0, 0.0], fed=False)
    i_level = holds[0] - holds[1]
    if i_level <= 0 or output <= 0:
        raise ModelError("the mixer network gives no I level or no output")
    return 20 * math.log10(i_level / blocks.level), 20 * math.log10(output / i_level), output / i_level / IDEAL_MIXER


def bench_mixer_ratio(blocks, level):
    """The mixer bench's figure, its I hold nodes fed from vm +- level / 2."""
    holds, output = mixer_response(blocks, [level / 2, -level / 2, 0.0, 0.0], fed=True)
    return output / (holds[0] - holds[1]) / IDEAL_MIXER


def dc_error(blocks):
    """Open-loop offset of the driver output against vm over 1 + T0, with T0 the loop's dc gain.

    The offset sums the driver's own with the inputs at vm, the buffers' common mode against vm through the
    driver's common-mode gain, and the signal's rectification in the driver, which the loop cancels by the input
    shift large_shift."""
    loop_gain = -blocks.correction_gain * blocks.driver_common_gain
    if loop_gain <= 0:
        raise ModelError(f"the loop gain {loop_gain:.3g} is not negative feedback")
    offset = blocks.driver_offset + blocks.driver_common_gain * (blocks.buffer_common_error - blocks.large_shift)
    return abs(offset) / (1 + loop_gain), loop_gain


def mismatch_sigma(kind, width, length):
    """Threshold sigma of one device in volts."""
    if kind not in MISMATCH:
        raise ModelError(f"no mismatch constant for {kind}")
    if width <= 0 or length <= 0:
        raise ModelError(f"a device of {width} x {length} um")
    return MISMATCH[kind] * 1e-3 / math.sqrt(width * length)


def gain_sigma(blocks, i_level):
    """Gain sigma in dB from the budget's items, each an offset sigma times the gain's sensitivity to it."""
    items = {}
    decibel = 20 / math.log(10)

    # i buffer output offset
    # The input pair's offset reaches the output at the noise gain 1 + Rf/(Rin+Rs), and adds to the static I level.
    pair = math.sqrt(2) * mismatch_sigma(*blocks.areas["buffer_pair"])
    items["buffer_offset"] = decibel * pair * (1 + blocks.buffer_gain) / i_level

    # i and q output common modes apart
    # Each buffer's common mode sits at vm within its sense and correction pairs' offsets. The I phases then see
    # half of the difference as a common-mode step at the driver input, which the driver turns into gain.
    sense = math.sqrt(2) * mismatch_sigma(*blocks.areas["buffer_sense"])
    correct = math.sqrt(2) * mismatch_sigma(*blocks.areas["buffer_correct"])
    difference = math.sqrt(2) * math.hypot(sense, correct)
    items["iq_common"] = abs(blocks.driver_sensitivity) * difference / 2

    # replica against the driver
    # The loop holds the driver output at the replica's vm, so a replica offset moves the driver input by that
    # offset over the driver's common-mode gain.
    replica = math.hypot(mismatch_sigma(*blocks.areas["replica_nmos"]), mismatch_sigma(*blocks.areas["replica_pmos"]))
    items["replica"] = abs(blocks.driver_sensitivity) * replica / abs(blocks.driver_common_gain)

    return math.sqrt(sum(value ** 2 for value in items.values())), items


def terms(blocks, bench_level):
    buffer_db, mixer_db, ratio = buffer_and_mixer(blocks)
    error, loop_gain = dc_error(blocks)
    i_level = blocks.level * 10 ** (buffer_db / 20)
    sigma, items = gain_sigma(blocks, i_level)
    return Terms(
        buffer_db=buffer_db,
        mixer_db=mixer_db,
        driver_db=20 * math.log10(driver_gain(blocks)),
        driver_small_db=20 * math.log10(driver_gain(blocks, small=True)),
        mixer_ratio=ratio,
        bench_mixer_ratio=bench_mixer_ratio(blocks, bench_level),
        dc_error_mv=error * 1e3,
        loop_gain_db=20 * math.log10(loop_gain),
        gain_sigma_db=sigma,
        sigma_items=items,
    )
