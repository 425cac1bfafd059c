"""Lane measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI = 125e-12
WORD_BITS = 16
FLAT = 1e-6  # V, openings this close to the best count as a tie


class MeasureError(ValueError):
    pass


# Waveform input

def read_wrdata(path, names):
    """Read an ngspice wrdata file into {"time": ..., name: ...}.

    Both layouts are accepted: a time column before every vector (the default) and one
    time column in front (wr_singlescale). A header line (wr_vecnames) must match names.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"need distinct vector names, got {names!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")

    # Split off the header and parse the rows
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not _is_number(lines[0][0]):
        header, lines = lines[0], lines[1:]
        vectors = [word for word in header if word.lower() != "time"]
        if [word.lower() for word in vectors] != [name.lower() for name in names]:
            raise MeasureError(f"{path}: header names {vectors} where {names} were asked for")
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    widths = {len(row) for row in lines}
    if len(widths) != 1:
        raise MeasureError(f"{path}: ragged rows, widths {sorted(widths)}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")

    # Pick the layout from the column count
    columns = table.shape[1]
    if columns == 2 * len(names):
        times = table[:, 0::2]
        values = table[:, 1::2]
        if not np.array_equal(times, np.repeat(times[:, :1], len(names), axis=1)):
            raise MeasureError(f"{path}: vectors on different time scales")
    elif columns == len(names) + 1:
        values = table[:, 1:]
    else:
        raise MeasureError(f"{path}: {columns} columns for {len(names)} vectors")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    waves = {"time": time}
    waves.update({name: values[:, index] for index, name in enumerate(names)})
    return waves


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _waveform(time, *values):
    """Check a time axis and its vectors, and return them as float arrays."""
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError(f"vector of shape {array.shape} against time of shape {time.shape}")
    for array in [time, *arrays]:
        if not np.all(np.isfinite(array)):
            raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return (time, *arrays)


# Bit errors, word to word

def _words(words, name):
    words = list(words)
    for word in words:
        if word is not None and (isinstance(word, bool) or not isinstance(word, (int, np.integer))
                                 or not 0 <= word < 1 << WORD_BITS):
            raise MeasureError(f"{name} word {word!r} is not a {WORD_BITS}-bit integer")
    return words


def word_errors(sent, received, offset=0):
    """Bit errors and bits compared, sent word k against received word offset + k.

    A received word that is missing (past the end, or None) counts all its bits as errors.
    """
    sent = _words(sent, "sent")
    received = _words(received, "received")
    if not sent:
        raise MeasureError("no sent words to compare")
    if sent.count(None):
        raise MeasureError("a sent word is missing")
    if offset < 0:
        raise MeasureError(f"negative word offset {offset}")

    errors = 0
    for index, word in enumerate(sent):
        position = offset + index
        other = received[position] if position < len(received) else None
        errors += WORD_BITS if other is None else bin(word ^ other).count("1")
    return errors, WORD_BITS * len(sent)


def align_words(sent, received):
    """Word offset with the fewest errors, the earliest on a tie, and its errors and bits."""
    sent = _words(sent, "sent")
    received = _words(received, "received")
    offsets = range(max(1, len(received) - len(sent) + 1))
    results = [(word_errors(sent, received, offset), offset) for offset in offsets]
    (errors, bits), offset = min(results, key=lambda item: (item[0][0], item[1]))
    return offset, errors, bits


# Sampling and decisions

def sample(time, voltage, instants):
    """Voltage at each instant, linear between simulator points."""
    time, voltage = _waveform(time, voltage)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("no usable sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"instants {instants.min():.4g} to {instants.max():.4g} s "
                           f"outside the waveform {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, voltage)


def decide(values, threshold):
    """Bits from sampled values: 1 above the threshold, 0 at or below it."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or not np.isfinite(threshold):
        raise MeasureError("no usable values or threshold to decide")
    return (values > threshold).astype(int)


# Eye at the pad

@dataclass
class Eye:
    height: float      # V, lowest one less highest zero at the best phase
    width_ui: float    # phases open at the centre level
    phase_ui: float    # best phase after the bit start
    level: float       # V, centre of the opening at the best phase


def fold_eye(time, voltage, start, bits, ui=UI, steps=250, span=(-0.5, 1.5)):
    """Fold a waveform of known bits on the UI and measure its opening.

    Bit k is taken to start at start + k x ui. Phases are swept over span (in UI) with
    steps points per UI, so an error of up to half a UI in start still finds the eye.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    if bits.min() == bits.max():
        raise MeasureError("an eye needs both ones and zeros")
    if not ui > 0 or steps < 2 or not span[1] > span[0]:
        raise MeasureError(f"bad fold settings ui={ui} steps={steps} span={span}")

    # Sample every bit at every phase
    count = int(round((span[1] - span[0]) * steps)) + 1
    phases = span[0] + np.arange(count) / steps
    instants = start + (np.arange(bits.size)[None, :] + phases[:, None]) * ui
    values = sample(time, voltage, instants.ravel()).reshape(instants.shape)
    lowest_one = values[:, bits == 1].min(axis=1)
    highest_zero = values[:, bits == 0].max(axis=1)

    # Height at the best phase, the middle of a flat top
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    flat = opening >= opening[best] - FLAT
    last = best
    while last < count - 1 and flat[last + 1]:
        last += 1
    best = (best + last) // 2
    height = float(opening[best])
    level = float(lowest_one[best] + highest_zero[best]) / 2
    if height <= 0:
        return Eye(height, 0.0, float(phases[best]), level)

    # Width at the centre level, edges placed between sweep points
    margin = np.minimum(lowest_one - level, level - highest_zero)
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < count - 1 and margin[right + 1] > 0:
        right += 1
    left_edge = float(left)
    if left > 0:
        left_edge -= margin[left] / (margin[left] - margin[left - 1])
    right_edge = float(right)
    if right < count - 1:
        right_edge += margin[right] / (margin[right] - margin[right + 1])
    width = (right_edge - left_edge) / steps
    return Eye(height, width, float(phases[best]), level)


@dataclass
class FixedPoint:
    errors: int
    voltage_margin: float   # V, least distance of a sample beyond the threshold, negative on an error
    early_ui: float         # earliest shift of every instant that still decides every bit right
    late_ui: float          # latest such shift


def fixed_point(time, voltage, first, bits, threshold, ui=UI, steps=250, reach=1.0):
    """Decide known bits at fixed instants first + k x ui, and the margins around them.

    The time margins are the shifts, earlier and later, over which every bit is still
    decided right, found on a grid of ui/steps and interpolated on the worst sample.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    if not np.isfinite(threshold) or not ui > 0 or steps < 2:
        raise MeasureError(f"bad fixed-point settings threshold={threshold} ui={ui} steps={steps}")

    # Signed distance of every bit from the threshold, at each shift
    sign = 2.0 * bits - 1.0
    shifts = np.arange(-int(reach * steps), int(reach * steps) + 1) / steps
    instants = first + (np.arange(bits.size)[None, :] + shifts[:, None]) * ui
    values = sample(time, voltage, instants.ravel()).reshape(instants.shape)
    worst = ((values - threshold) * sign).min(axis=1)
    centre = int(reach * steps)
    errors = int(np.sum(decide(values[centre], threshold) != bits))
    if worst[centre] <= 0:
        return FixedPoint(errors, float(worst[centre]), 0.0, 0.0)

    # Walk out from the fixed point to the first shift with an error
    def edge(direction):
        index = centre
        while 0 <= index + direction < shifts.size and worst[index + direction] > 0:
            index += direction
        if not 0 <= index + direction < shifts.size:
            return abs(shifts[index])
        fraction = worst[index] / (worst[index] - worst[index + direction])
        return abs(shifts[index]) + fraction / steps

    return FixedPoint(errors, float(worst[centre]), float(edge(-1)), float(edge(+1)))


# Energy

def _window(time, power, begin, end):
    """Integral of power over [begin, end], trapezoids on the simulator's own steps."""
    if not end > begin:
        raise MeasureError(f"empty energy window {begin} to {end}")
    if begin < time[0] or end > time[-1]:
        raise MeasureError(f"window {begin:.4g} to {end:.4g} s outside the waveform "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    values = np.concatenate([[np.interp(begin, time, power)], power[inside],
                             [np.interp(end, time, power)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def supply_energy(time, voltage, current, begin, end):
    """Energy that a supply delivers over the window.

    current flows out of the supply's positive terminal, which is minus ngspice's i(vsource).
    """
    time, voltage, current = _waveform(time, voltage, current)
    return _window(time, voltage * current, begin, end)


def resistor_energy(time, v_a, v_b, resistance, begin, end):
    """Energy dissipated in a resistor between nodes a and b over the window."""
    time, v_a, v_b = _waveform(time, v_a, v_b)
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance} is not positive")
    return _window(time, (v_a - v_b) ** 2 / resistance, begin, end)


def pj_per_bit(energy, bits):
    if not bits > 0 or not np.isfinite(energy):
        raise MeasureError(f"cannot share {energy} J over {bits} bits")
    return energy / bits * 1e12


# Bit alignment and clock edges

def find_start(time, voltage, bits, earliest, latest, ui=UI, step=1e-12):
    """Start time of bit 0 in [earliest, latest] that best matches the known bits.

    Each candidate is scored by the correlation of the mid-bit samples with the bits
    taken as +1 and -1, so an inverted waveform scores low rather than high.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    if bits.min() == bits.max():
        raise MeasureError("alignment needs both ones and zeros")
    if not latest > earliest or not step > 0:
        raise MeasureError(f"empty search window {earliest} to {latest}")
    time, voltage = _waveform(time, voltage)
    starts = np.arange(earliest, latest + step / 2, step)
    centres = starts[:, None] + (np.arange(bits.size)[None, :] + 0.5) * ui
    values = sample(time, voltage, centres.ravel()).reshape(centres.shape)
    values = values - values.mean(axis=1, keepdims=True)
    score = values @ (2.0 * bits - 1.0)

    # Take the middle of the best plateau, since flat-topped bits tie over a range
    best = int(np.argmax(score))
    near = score >= score[best] - 1e-6 * abs(score[best])
    first = last = best
    while first > 0 and near[first - 1]:
        first -= 1
    while last < len(score) - 1 and near[last + 1]:
        last += 1
    return float(starts[(first + last) // 2])


def rising_edges(time, voltage, level, after=None):
    """Instants where the waveform rises through level, linear between points."""
    time, voltage = _waveform(time, voltage)
    if not np.isfinite(level):
        raise MeasureError("edge level is not finite")
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    if after is not None:
        edges = edges[edges > after]
    return edges
