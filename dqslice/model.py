"""Link model of the read path"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d
from scipy.special import ndtr
from scipy.stats import chi2

from . import measure

UI_PS = 125.0
GRID = 500                  # fine time points a UI
Q_1E12 = 7.03               # one-sided Q at a bit error rate of 1e-12
RJ_PS_RMS = 1.5
DJ_PS = 5.0                 # dual Dirac, peak to peak
NOISE_MV_RMS = 1.0
CHANNEL_LOSS_DB = 7.0
RESCALE_CUTOFF_HZ = (16e9, 24e9)    # below the ladder's LC cut-off, see loss_ratio
TERMINATION_OHM = 40.0
LINE_OHM = 40.0
BENCH_PAD_FF = 200.0

VREF_CODES = 128
DELAY_CODES = 256
ZQ_CODES = 128
SEEDS = 16
BITS = 8
TRAINING_BITS = 32
TRAINING_LONE_ZERO = (30, 29)       # bit of the lone zero in even and odd DQ bits
READ_SLIPS = 16
DCC_CODES = 63                      # trim codes -31 to 31
DCC_ZERO = 31                       # index of trim code 0 in dcc_even_ps and dcc_odd_ps
PART_SIGMA = 3.0                    # sigma multiple of the strobe parts that the margin rows judge
PART_CONFIDENCE = 0.90              # one-sided confidence of the bound on the strobe draws' sigma
OLD_STROBE_FIELDS = ("duty_dev_ps", "dcc_shift_ps")
STREAM_BITS = TRAINING_BITS + 16    # three read words hold a burst at any slip
SETTLED_TAIL = 0.05         # largest last sample of a pulse, as a share of its peak


class ModelError(ValueError):
    pass


# Tables from the block benches

@dataclass
class Pulses:
    dt_ps: float
    read_victim: list
    read_aggressors: list
    read_zero_v: float
    read_reference_ps: float
    write_victim: list
    write_aggressors: list
    write_zero_v: float
    write_reference_ps: float
    write_latency_ps: float
    # the pad's own read pulses, beside those at the equaliser's output, and the gain by which
    # the latter were divided to refer them to the pad
    read_pad_victim: list = None
    read_pad_aggressors: list = None
    read_gain: float = 1.0


@dataclass
class ZqTables:
    vddq: float
    ref_v: float
    pd_node_v: list
    pu_node_table: list = field(repr=False)     # [pd_code][pu_code]
    cmp_offset_mv_3sigma: float
    cmp_noise_mv_rms: float
    cmp_up_when_input_above_ref: bool

    def pu_node_v(self, pd_code):
        return list(self.pu_node_table[pd_code])


@dataclass
class StrobeTables:
    delay_ps: list
    odd_ps: list
    duty_error_ps_worst: float
    drift_ps: float
    step_ps: float
    range_ps: float
    duty_code: int              # delay code of the worst nominal duty error
    dcc_even_ps: list           # clk_e rise shift at trim codes -31 to 31 (index code + 31)
    dcc_odd_ps: list            # clk_o rise shift at trim codes -31 to 31 (index code + 31)
    part_codes: list            # delay codes of the mismatch draws, ascending
    part_odd_ps: list           # [draw][part code] odd_ps less the nominal one there, trim at 0


@dataclass
class SamplerTables:
    offset_e_mv: list
    offset_o_mv: list
    offset_diff_3sigma_mv: float
    aperture_ps: float
    noise_mv_rms: float
    vref_v: list
    vref_step_mv_max: float


# Input checks

def _array(values, name, length=None, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{name} needs at least {minimum} values in one list")
    if length is not None and array.size != length:
        raise ModelError(f"{name} has {array.size} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds values that are not finite")
    return array


def _number(value, name):
    if isinstance(value, bool):
        raise ModelError(f"{name} is a flag, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def _code(value, count, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ModelError(f"{name} {value!r} is not a code from 0 to {count - 1}")
    return int(value)


def _trim(value):
    """Index into dcc_even_ps and dcc_odd_ps of a trim code from -31 to 31."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or abs(value) > DCC_ZERO:
        raise ModelError(f"trim code {value!r} is not from {-DCC_ZERO} to {DCC_ZERO}")
    return int(value) + DCC_ZERO


def _slip(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < READ_SLIPS:
        raise ModelError(f"read slip {value!r} is not 0 to {READ_SLIPS - 1}")
    return int(value)


def _part_tables(codes, draws):
    """Delay codes and [draw][code] odd timing deviations of the strobe's mismatch draws."""
    if not isinstance(codes, (list, tuple, np.ndarray)) or not isinstance(draws, (list, tuple, np.ndarray)):
        raise ModelError("part_codes and part_odd_ps must be lists")
    codes = [_code(code, DELAY_CODES, "part code") for code in codes]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ModelError(f"part_codes {codes} do not rise")
    if not codes:
        if len(draws):
            raise ModelError("part_odd_ps holds draws but part_codes is empty")
        return np.zeros(0, dtype=int), np.zeros((0, 0))
    if len(draws) < 2:
        raise ModelError(f"part_odd_ps holds {len(draws)} draws, and a sigma needs at least 2")
    table = [_array(draw, f"part_odd_ps[{k}]", len(codes)) for k, draw in enumerate(draws)]
    return np.asarray(codes, dtype=int), np.vstack(table)


def part_sigma_bound(draws, confidence=PART_CONFIDENCE):
    """Pooled sample sigma of the strobe draws, and its upper confidence bound, in ps.

    draws holds a row a draw and a column a part code. The pooled variance is the mean of
    the codes' sample variances (ddof 1). The columns are the same seeds at other codes, so
    they are not independent draws, and the bound takes the degrees of freedom of a single
    code, draws less one: sigma * sqrt(dof / chi2.ppf(1 - confidence, dof)).
    """
    table = np.asarray(draws, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1 or not np.all(np.isfinite(table)):
        raise ModelError("the strobe draws must be two or more finite rows of one or more codes")
    if not 0.5 <= confidence < 1:
        raise ModelError(f"confidence {confidence!r} is not from 0.5 to below 1")
    dof = table.shape[0] - 1
    pooled = float(np.sqrt(np.mean(table.var(axis=0, ddof=1))))
    return pooled, pooled * float(np.sqrt(dof / chi2.ppf(1 - confidence, dof)))


def _get(source, name):
    if isinstance(source, dict):
        if name not in source:
            raise ModelError(f"missing {name}")
        return source[name]
    if not hasattr(source, name):
        raise ModelError(f"missing {name}")
    return getattr(source, name)


# Drift tables

DRIFT_FIELDS = ("temp_c", "vdd", "delay_ps", "odd_ps", "ctle_delay_ps", "termination_ohm")
SAME_POINT = 1e-6           # C or V within which two conditions stand at the same point


@dataclass
class DriftCondition:
    temp_c: float
    vdd: float
    delay_ps: np.ndarray        # strobe path delay at each table code
    odd_ps: np.ndarray          # odd timing at each table code
    ctle_delay_ps: float        # equaliser group delay at 2 GHz
    termination_ohm: float

    def figures(self, table_codes, codes):
        """Rows of delay, odd timing, equaliser delay and termination at the given codes."""
        count = np.size(codes)
        return np.vstack([at_code(table_codes, self.delay_ps, codes),
                          at_code(table_codes, self.odd_ps, codes),
                          np.full(count, self.ctle_delay_ps),
                          np.full(count, self.termination_ohm)])


@dataclass
class DriftTable:
    """Strobe path, equaliser and termination figures at the corner's own point, which is
    conditions[0], and at points with the temperature or VDD moved."""

    codes: np.ndarray
    conditions: list
    generated_by: str = None

    @property
    def own(self):
        return self.conditions[0]

    def along_temperature(self):
        return [item for item in self.conditions if same_point(item.vdd, self.own.vdd)]

    def along_supply(self):
        return [item for item in self.conditions if same_point(item.temp_c, self.own.temp_c)]

    def change(self, codes, temp_c, vdd):
        """Rows of the figures less the own point's at (temp_c, vdd), at the given codes."""
        own = self.own.figures(self.codes, codes)
        moves = lambda items, axis: [(getattr(item, axis), item.figures(self.codes, codes) - own)
                                     for item in items]
        heat = piecewise(moves(self.along_temperature(), "temp_c"), temp_c)
        supply = self.along_supply()
        if len(supply) < 2:
            if not same_point(vdd, self.own.vdd):
                raise ModelError(f"the drift table holds no condition with VDD moved at "
                                 f"{self.own.temp_c:g} C, so it cannot give VDD {vdd:g} V")
            return heat
        return heat + piecewise(moves(supply, "vdd"), vdd)

    def to_dict(self):
        conditions = [dict(temp_c=item.temp_c, vdd=item.vdd, delay_ps=item.delay_ps.tolist(),
                           odd_ps=item.odd_ps.tolist(), ctle_delay_ps=item.ctle_delay_ps,
                           termination_ohm=item.termination_ohm) for item in self.conditions]
        data = dict(codes=[int(code) for code in self.codes], conditions=conditions)
        if self.generated_by:
            data["generated_by"] = self.generated_by
        return data


def same_point(first, second):
    return abs(first - second) <= SAME_POINT


def at_code(table_codes, values, code):
    """y(n) = y_k + (y_k+1 - y_k) (n - n_k) / (n_k+1 - n_k), with n_k <= n <= n_k+1 the
    table codes around n."""
    return np.interp(code, table_codes, values)


def piecewise(points, x):
    """y(x) = y0 (x1 - x) / (x1 - x0) + y1 (x - x0) / (x1 - x0) through the points (x_k, y_k),
    on the segment that holds x or, beyond the outer points, the nearest one. y may be an
    array, and y(x_k) is exactly y_k."""
    points = sorted(points, key=lambda point: point[0])
    abscissae = [point[0] for point in points]
    k = int(np.clip(np.searchsorted(abscissae, x), 1, len(points) - 1))
    (x0, y0), (x1, y1) = points[k - 1], points[k]
    return y0 * ((x1 - x) / (x1 - x0)) + y1 * ((x - x0) / (x1 - x0))


def termination_divider(ohm):
    """Share of the driven swing across the pad's termination, R / (R + line)."""
    return ohm / (ohm + LINE_OHM)


def drift_table(drift, corner_params):
    """The parsed and checked drift table of a model file."""
    codes = _get(drift, "codes")
    if not isinstance(codes, (list, tuple, np.ndarray)) or len(codes) < 2:
        raise ModelError("drift codes must be a list of at least two delay codes")
    codes = [_code(code, DELAY_CODES, "drift code") for code in codes]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ModelError(f"drift codes {codes} do not rise")

    # every code is moved, and the table is not extrapolated in code
    if codes[0] != 0 or codes[-1] != DELAY_CODES - 1:
        raise ModelError(f"drift codes {codes} do not run from 0 to {DELAY_CODES - 1}")

    conditions = _get(drift, "conditions")
    if not isinstance(conditions, (list, tuple)) or not conditions:
        raise ModelError("the drift table has no conditions, so not even conditions[0], the corner's own point")
    parsed = [drift_condition(item, len(codes), f"drift conditions[{k}]") for k, item in enumerate(conditions)]
    own = parsed[0]
    for key, value in (("temp", own.temp_c), ("vdd", own.vdd)):
        header = _number(corner_params[key], key) if key in corner_params else value
        if not same_point(header, value):
            raise ModelError(f"drift conditions[0] has {key} {value:g}, not the corner's own {header:g}")

    # each other condition moves the temperature or VDD alone, to a point of its own
    for k, item in enumerate(parsed[1:], 1):
        hot, supplied = not same_point(item.temp_c, own.temp_c), not same_point(item.vdd, own.vdd)
        if hot == supplied:
            moved = "both the temperature and VDD" if hot else "neither the temperature nor VDD"
            raise ModelError(f"drift conditions[{k}] moves {moved} from conditions[0]")
        for earlier in parsed[:k]:
            if same_point(item.temp_c, earlier.temp_c) and same_point(item.vdd, earlier.vdd):
                raise ModelError(f"drift conditions[{k}] repeats the point {item.temp_c:g} C, {item.vdd:g} V")
    generated_by = _get(drift, "generated_by") if _has(drift, "generated_by") else None
    if generated_by is not None and not isinstance(generated_by, str):
        raise ModelError("drift generated_by is not text")
    table = DriftTable(np.asarray(codes, dtype=int), parsed, generated_by)
    if len(table.along_temperature()) < 2:
        raise ModelError("the drift table has no condition that moves the temperature")
    return table


def drift_condition(item, count, name):
    for field in DRIFT_FIELDS:
        if not _has(item, field):
            raise ModelError(f"{name} has no {field}")
    condition = DriftCondition(
        temp_c=_number(_get(item, "temp_c"), f"{name} temp_c"),
        vdd=_number(_get(item, "vdd"), f"{name} vdd"),
        delay_ps=_array(_get(item, "delay_ps"), f"{name} delay_ps", count),
        odd_ps=_array(_get(item, "odd_ps"), f"{name} odd_ps", count),
        ctle_delay_ps=_number(_get(item, "ctle_delay_ps"), f"{name} ctle_delay_ps"),
        termination_ohm=_number(_get(item, "termination_ohm"), f"{name} termination_ohm"))
    if condition.termination_ohm <= 0:
        raise ModelError(f"{name} termination_ohm {condition.termination_ohm:g} is not positive")
    if condition.vdd <= 0:
        raise ModelError(f"{name} vdd {condition.vdd:g} is not positive")
    return condition


# Pulses on the fine grid

@dataclass
class Pulse:
    """A pulse response sampled every UI / GRID, its first point at start_ps."""

    start_ps: float
    values: np.ndarray

    @property
    def step_ps(self):
        return UI_PS / GRID

    def times(self):
        return self.start_ps + self.step_ps * np.arange(self.values.size)


def resample(values, dt_ps, name):
    """Pulse on the fine grid, zero before its first sample and after its last."""
    values = _array(values, name, minimum=4)
    dt_ps = _number(dt_ps, "dt_ps")
    if dt_ps <= 0:
        raise ModelError(f"dt_ps {dt_ps} is not positive")
    span = dt_ps * (values.size - 1)
    if span < 4 * UI_PS:
        raise ModelError(f"{name} covers {span:g} ps, less than 4 UI")
    step = UI_PS / GRID
    times = np.arange(0.0, span + step / 2, step)
    return Pulse(0.0, np.interp(times, dt_ps * np.arange(values.size), values))


def check_settled(pulse, name):
    peak = np.max(np.abs(pulse.values))
    if peak == 0:
        raise ModelError(f"{name} is zero everywhere")
    if abs(pulse.values[-1]) > SETTLED_TAIL * peak:
        raise ModelError(f"{name} has not settled: last value {pulse.values[-1]:.4g} V "
                         f"against a peak of {peak:.4g} V")


def cursor_sums(values):
    """Sums of the positive and negative samples one UI apart, at each phase of the grid."""
    count = -(-values.size // GRID)
    table = np.zeros(count * GRID)
    table[:values.size] = values
    table = table.reshape(count, GRID)
    return np.maximum(table, 0).sum(axis=0), np.minimum(table, 0).sum(axis=0)


def pda(victim, aggressors, zero_v):
    """Worst one and worst zero with the main cursor at each point of the victim's grid.

    worst one  = v0 + h0 + sum_k!=0 min(0, h_k) + sum_agg sum_k min(0, x_k)
    worst zero = v0 + sum_k!=0 max(0, h_k) + sum_agg sum_k max(0, x_k)
    Aggressors are on the victim's grid and time axis, and as long or shorter.
    """
    h = victim.values
    positive, negative = cursor_sums(h)
    phase = np.arange(h.size) % GRID
    top = zero_v + h + negative[phase] - np.minimum(h, 0)
    bottom = zero_v + positive[phase] - np.maximum(h, 0)
    for aggressor in aggressors:
        x_positive, x_negative = cursor_sums(on_grid(aggressor, victim))
        top = top + x_negative[phase]
        bottom = bottom + x_positive[phase]
    return top, bottom


def on_grid(pulse, reference):
    """A pulse's values on the sample points of a reference pulse, zero outside its record."""
    return np.interp(reference.times(), pulse.times(), pulse.values, left=0.0, right=0.0)


def padded(pulse, before_ui=2, after_ui=2):
    """The pulse with zeros a few UI either side, so that margins can look past its ends."""
    head = np.zeros(before_ui * GRID)
    tail = np.zeros(after_ui * GRID)
    return Pulse(pulse.start_ps - before_ui * UI_PS, np.concatenate([head, pulse.values, tail]))


def bit_window_start(victim):
    """Start of the UI window that holds the most pulse area, the victim bit's own UI."""
    area = np.concatenate([[0.0], np.cumsum(victim.values)])
    window = area[GRID:] - area[:-GRID]
    return victim.start_ps + victim.step_ps * int(np.argmax(window))


# Budget

@dataclass
class Budget:
    """Terms added to the peak-distortion eye at a trained point.

    Bounded terms add linearly, Gaussian terms in rss at Q. Time terms are in ps, voltage
    terms in mV. The duty-cycle error and the code steps are not terms, because the
    margins are taken at the part's own instants and at the trained codes.
    """

    rj_ps_rms: float
    dj_ps: float
    drift_ps: float
    noise_mv_rms: float
    offset_diff_3sigma_mv: float
    kick_mv: float = 0.0
    q: float = Q_1E12

    @property
    def early_ps(self):
        """How far before the trained instant the sampler can decide."""
        return self.dj_ps / 2 + max(-self.drift_ps, 0.0)

    @property
    def late_ps(self):
        """How far after the trained instant the sampler can decide."""
        return self.dj_ps / 2 + max(self.drift_ps, 0.0)

    @property
    def voltage_bounded_mv(self):
        return self.offset_diff_3sigma_mv / 2 + self.kick_mv


@dataclass
class Contour:
    """Inner eye and its 1e-12 contour on one time axis (ps, V)."""

    time_ps: np.ndarray
    top_v: np.ndarray
    bottom_v: np.ndarray
    top_contour_v: np.ndarray
    bottom_contour_v: np.ndarray


def window_filter(values, before, after, reducer):
    """Minimum or maximum of values over each window from `before` samples earlier to `after`
    samples later."""
    size = before + after + 1
    return reducer(values, size, mode="nearest", origin=before - size // 2)


def contour(time_ps, top, bottom, budget):
    """Eye boundaries less the budget.

    A sampler trained at t decides anywhere from t - early_ps to t + late_ps, so each
    boundary at t is the worst of that span (a minimum or maximum filter). The bounded
    voltage terms then shift it by V, and the Gaussian terms by
    Q sqrt(sigma_v^2 + (slope sigma_t)^2), so that random jitter costs voltage on the flanks.
    """
    step = time_ps[1] - time_ps[0]
    before = int(round(budget.early_ps / step))
    after = int(round(budget.late_ps / step))
    top_b = window_filter(top, before, after, minimum_filter1d)
    bottom_b = window_filter(bottom, before, after, maximum_filter1d)
    sigma_v = budget.noise_mv_rms * 1e-3
    sigma_t = budget.rj_ps_rms
    voltage = budget.voltage_bounded_mv * 1e-3
    top_c = top_b - voltage - budget.q * np.hypot(sigma_v, np.gradient(top_b, step) * sigma_t)
    bottom_c = bottom_b + voltage + budget.q * np.hypot(sigma_v, np.gradient(bottom_b, step) * sigma_t)
    return Contour(time_ps, top, bottom, top_c, bottom_c)


def voltage_margin(shape, instant_ps, level_v):
    """Vertical distance from (instant, level) to the contour, the worse side, in V."""
    top = np.interp(instant_ps, shape.time_ps, shape.top_contour_v)
    bottom = np.interp(instant_ps, shape.time_ps, shape.bottom_contour_v)
    return min(top - level_v, level_v - bottom)


def time_margin(shape, instant_ps, level_v):
    """Horizontal distance from (instant, level) to the contour, the worse side, in ps.

    Negative when the point lies outside the contour: then it is minus the distance to the
    nearest open point at that level, or minus half a UI when there is none within a UI.
    """
    time = shape.time_ps
    opening = np.minimum(shape.top_contour_v - level_v, level_v - shape.bottom_contour_v)
    here = np.interp(instant_ps, time, opening)
    if here <= 0:
        near = np.abs(time - instant_ps) <= UI_PS
        open_times = time[near & (opening > 0)]
        if open_times.size == 0:
            return -UI_PS / 2
        return -float(np.min(np.abs(open_times - instant_ps)))
    return min(_closing(time, opening, instant_ps, here, +1),
               _closing(time, opening, instant_ps, here, -1))


def _closing(time, opening, instant, here, direction):
    """Distance from instant to where the opening first falls to zero, one way."""
    if direction > 0:
        shut = np.flatnonzero((time > instant) & (opening <= 0))
        if shut.size == 0:
            return UI_PS
        index = shut[0]
        inside = index - 1
        if time[inside] <= instant:
            inside = None
    else:
        shut = np.flatnonzero((time < instant) & (opening <= 0))
        if shut.size == 0:
            return UI_PS
        index = shut[-1]
        inside = index + 1
        if time[inside] >= instant:
            inside = None
    last_time, last_value = (instant, here) if inside is None else (time[inside], opening[inside])
    crossing = last_time + (time[index] - last_time) * last_value / (last_value - opening[index])
    return abs(crossing - instant)


# Training pattern

def training_burst(bit, burst=0):
    """DQ bit's training burst (burst 0) or trim burst (burst 1), bit 0 first in time.

    A lone one opens the training burst after the idle bus, which is the worst one because
    the pulse has no negative cursor. Ones then run up to a lone zero followed by a one,
    which is the worst zero the burst can hold. Odd bits place their lone zero one bit before
    even bits, so that a victim's neighbours are high during its lone zero.

    The trim burst is the training burst one bit earlier, with a one after it. Its lone zero
    has the same bits around it for 29 UI before and lands on the bit's other sampler.
    """
    zero = TRAINING_LONE_ZERO[bit % 2]
    bits = [1, 0] + [1] * (zero - 2) + [0] + [1] * (TRAINING_BITS - zero - 1)
    if burst == 0:
        return bits
    if burst == 1:
        return bits[1:] + [1]
    raise ModelError(f"burst {burst!r} is not 0 (training) or 1 (trim)")


def lone_zero(bit, burst=0):
    """Position of the lone zero in a DQ bit's burst."""
    return TRAINING_LONE_ZERO[bit % 2] - (1 if burst else 0)


TRAINING_PATTERN = [training_burst(bit) for bit in range(BITS)]
TRIM_PATTERN = [training_burst(bit, 1) for bit in range(BITS)]


def waveform(victim, aggressors, zero_v, bits, aggressor_bits, aggressor_offsets_ui=(0, 0),
             before_ui=4, after_ui=None):
    """Pad voltage for a bit stream and its aggressors' streams by superposition.

    Bit k of every stream is launched k UI after bit 0, aggressors moved by their offsets in
    UI. Zeros come before and after. Returns (time_ps, volts) on the victim's grid.
    """
    bits = np.asarray(bits, dtype=float)
    after_ui = after_ui if after_ui is not None else -(-victim.values.size // GRID) + 1
    count = (before_ui + bits.size + after_ui) * GRID
    start = victim.start_ps - before_ui * UI_PS
    total = np.full(count, float(zero_v))
    streams = [(victim, bits, 0)]
    for pulse, stream, offset in zip(aggressors, aggressor_bits, aggressor_offsets_ui):
        streams.append((pulse, np.asarray(stream, dtype=float), offset))
    for pulse, stream, offset in streams:
        if stream.size and not np.all((stream == 0) | (stream == 1)):
            raise ModelError("bit streams hold only 0 and 1")
        first = int(round((pulse.start_ps - start) / victim.step_ps + offset * GRID))
        for launch in first + GRID * np.flatnonzero(stream):
            begin, end = max(launch, 0), min(launch + pulse.values.size, count)
            if begin < end:
                total[begin:end] += pulse.values[begin - launch:end - launch]
    return start + victim.step_ps * np.arange(count), total


# The model

class LinkModel:
    """Read-path link model at one corner, from the block tables."""

    def __init__(self, pulses, zq, strobe, sampler, corner_params, ctle=None, drift=None):
        self.corner_params = dict(corner_params)
        self.corner = str(self.corner_params.get("corner", "signoff"))
        self.loss_db = _number(self.corner_params.get("loss_db", CHANNEL_LOSS_DB), "loss_db")
        self.drift = None if drift is None else drift_table(drift, self.corner_params)
        self._base = None
        self._condition = None
        self._zq(zq)
        self.has_read = pulses is not None
        if self.has_read:
            if strobe is None or sampler is None:
                raise ModelError("a read model needs the strobe and sampler tables")
            self._pulses(pulses)
            self._strobe(strobe)
            self._sampler(sampler)
            self._ctle(ctle)
            self._shape = None

    @classmethod
    def for_zq(cls, zq, corner_params):
        """A model that answers ZQ comparisons only, before the read tables exist."""
        return cls(None, zq, None, None, corner_params)

    # inputs

    def _zq(self, zq):
        self.vddq = _number(_get(zq, "vddq"), "vddq")
        self.zq_ref_v = _number(_get(zq, "ref_v"), "ref_v")
        self.pd_node_v = _array(_get(zq, "pd_node_v"), "pd_node_v", ZQ_CODES)
        table = _get(zq, "pu_node_table") if _has(zq, "pu_node_table") else None
        if table is None:
            function = _get(zq, "pu_node_v")
            if not callable(function):
                raise ModelError("pu_node_v must be a function of pd_code")
            table = [function(code) for code in range(ZQ_CODES)]
        try:
            self.pu_node_table = np.asarray(table, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("pu_node_v table is not numeric") from None
        if self.pu_node_table.shape != (ZQ_CODES, ZQ_CODES) or not np.all(np.isfinite(self.pu_node_table)):
            raise ModelError(f"pu_node_v table is {self.pu_node_table.shape}, not 128 by 128 finite values")
        self.cmp_offset_mv_3sigma = _number(_get(zq, "cmp_offset_mv_3sigma"), "cmp_offset_mv_3sigma")
        self.cmp_noise_mv_rms = _number(_get(zq, "cmp_noise_mv_rms"), "cmp_noise_mv_rms")
        sense = _get(zq, "cmp_up_when_input_above_ref")
        if not isinstance(sense, (bool, np.bool_)):
            raise ModelError("cmp_up_when_input_above_ref must be true or false")
        self.cmp_up_when_input_above_ref = bool(sense)

    def _pulses(self, pulses):
        self.pulses = pulses
        for name in PULSE_FIELDS:
            _get(pulses, name)
        dt = _get(pulses, "dt_ps")
        self.victim = resample(_get(pulses, "read_victim"), dt, "read_victim")
        check_settled(self.victim, "read_victim")
        aggressors = _get(pulses, "read_aggressors")
        if not isinstance(aggressors, (list, tuple)) or len(aggressors) != 2:
            raise ModelError("read_aggressors needs two pulses")
        self.aggressors = [resample(values, dt, f"read_aggressors[{k}]")
                           for k, values in enumerate(aggressors)]
        self.zero_v = _number(_get(pulses, "read_zero_v"), "read_zero_v")
        self.reference_ps = _number(_get(pulses, "read_reference_ps"), "read_reference_ps")
        self.write_latency_ps = _number(_get(pulses, "write_latency_ps"), "write_latency_ps")
        if np.max(self.victim.values) <= 0:
            raise ModelError("read_victim never rises above the all-zero level")
        self.window_ps = bit_window_start(self.victim)

    def _strobe(self, strobe):
        old = [name for name in OLD_STROBE_FIELDS if _has(strobe, name)]
        if old:
            raise ModelError(f"strobe tables in the old format ({', '.join(old)}), from before the part "
                             f"tables and the two trim shifts; make model-data writes the new ones")
        self.delay_ps = _array(_get(strobe, "delay_ps"), "delay_ps", DELAY_CODES)
        self.odd_ps = _array(_get(strobe, "odd_ps"), "odd_ps", DELAY_CODES)
        self.duty_error_ps = _number(_get(strobe, "duty_error_ps_worst"), "duty_error_ps_worst")
        self.drift_ps = _number(_get(strobe, "drift_ps"), "drift_ps")
        self.duty_code = _code(_get(strobe, "duty_code"), DELAY_CODES, "duty_code")
        self.dcc_even_ps = _array(_get(strobe, "dcc_even_ps"), "dcc_even_ps", DCC_CODES)
        self.dcc_odd_ps = _array(_get(strobe, "dcc_odd_ps"), "dcc_odd_ps", DCC_CODES)
        for name, table in (("dcc_even_ps", self.dcc_even_ps), ("dcc_odd_ps", self.dcc_odd_ps)):
            if table[DCC_ZERO] != 0:
                raise ModelError(f"{name} at trim code 0 is {table[DCC_ZERO]:g}, not 0")
        if np.any(np.diff(self.trim_shift_ps) <= 0):
            raise ModelError("dcc_odd_ps less dcc_even_ps does not rise with the trim code")
        self.part_codes, self.part_odd_ps = _part_tables(_get(strobe, "part_codes"), _get(strobe, "part_odd_ps"))
        if self.has_parts:
            self.part_mean_ps = self.part_odd_ps.mean(axis=0)
            self.part_sigma_ps = self.part_odd_ps.std(axis=0, ddof=1)
            self.part_sigma_pooled_ps, self.part_sigma_bound_ps = part_sigma_bound(self.part_odd_ps)
        else:
            self.part_mean_ps = self.part_sigma_ps = np.zeros(0)
            self.part_sigma_pooled_ps = self.part_sigma_bound_ps = 0.0

    def _sampler(self, sampler):
        self.offset_e_mv = _array(_get(sampler, "offset_e_mv"), "offset_e_mv", minimum=0)
        self.offset_o_mv = _array(_get(sampler, "offset_o_mv"), "offset_o_mv", minimum=0)
        sizes = {self.offset_e_mv.size, self.offset_o_mv.size}
        if sizes not in ({0}, {SEEDS}):
            raise ModelError(f"offset_e_mv and offset_o_mv hold {self.offset_e_mv.size} and "
                             f"{self.offset_o_mv.size} draws, not {SEEDS} each or none")
        self.offset_diff_3sigma_mv = _number(_get(sampler, "offset_diff_3sigma_mv"),
                                             "offset_diff_3sigma_mv")
        self.aperture_ps = _number(_get(sampler, "aperture_ps"), "aperture_ps")
        self.sampler_noise_mv = _number(_get(sampler, "noise_mv_rms"), "noise_mv_rms")
        self.vref_v = _array(_get(sampler, "vref_v"), "vref_v", VREF_CODES)
        if np.any(np.diff(self.vref_v) <= 0):
            raise ModelError("vref_v does not rise with its code")

    def _ctle(self, ctle):
        """The read equaliser's figures, or a flat receiver when there is none.

        With an equaliser the read pulses were taken at its output and referred to the pad
        by its measured DC gain, and the samplers' offsets were measured at the pad through
        it, so only the noise and the kick left at the samplers' inputs are its own terms.
        """
        self.ctle = None
        if ctle is None:
            return
        self.ctle = {name: _number(_get(ctle, name), name) for name in CTLE_FIELDS}
        if self.ctle["dc_gain"] <= 0:
            raise ModelError(f"ctle dc_gain {self.ctle['dc_gain']:g} is not positive")
        for name in ("noise_pad_mv_rms", "kick_mv"):
            if self.ctle[name] < 0:
                raise ModelError(f"ctle {name} {self.ctle[name]:g} is negative")

    @property
    def receiver_noise_mv(self):
        """Gaussian noise of the receiver at the pad, mV rms."""
        if self.ctle is not None:
            return self.ctle["noise_pad_mv_rms"]
        return max(NOISE_MV_RMS, self.sampler_noise_mv)

    @property
    def kick_mv(self):
        return 0.0 if self.ctle is None else self.ctle["kick_mv"]

    def _need_read(self):
        if not self.has_read:
            raise ModelError("this model holds the ZQ tables only")

    def bit_offsets_mv(self):
        """clk_e and clk_o sampler offsets of each bit, zero for a model without draws.

        Bit b takes the measured offsets of mismatch seed b + 1.
        """
        if self.offset_e_mv.size == 0:
            return np.zeros(BITS), np.zeros(BITS)
        return self.offset_e_mv[:BITS], self.offset_o_mv[:BITS]

    # strobe parts

    @property
    def has_parts(self):
        return self.part_codes.size > 0

    def judged_parts(self):
        """Sigma multiples of the strobe parts that the margin rows judge.

        These are the parts of each sign at PART_SIGMA times the upper bound of the draws'
        sigma, or the nominal part alone when the strobe tables hold no mismatch draws.
        """
        return (PART_SIGMA, -PART_SIGMA) if self.has_parts else (0.0,)

    def part_dev_ps(self, delay_code, part_sigma=0.0):
        """Odd timing of a strobe part less the nominal one at a delay code, trim at 0, in ps.

        part_sigma 0 is the nominal part. Any other value is the part whose deviation lies
        part_sigma times the bound on the draws' sigma (part_sigma_bound) from their mean at
        the code. The mean is interpolated in delay code between the part codes and held
        flat outside them, and the bound is one figure for every code.
        """
        code = _code(delay_code, DELAY_CODES, "delay code")
        return float(self._part_dev_table(part_sigma)[code])

    def _part_dev_table(self, part_sigma):
        sigma = _number(part_sigma, "part_sigma")
        if sigma == 0:
            return np.zeros(DELAY_CODES)
        if not self.has_parts:
            raise ModelError(f"no strobe draws, so there is no part at {sigma:+g} sigma, only the "
                             f"nominal part (part_sigma 0)")
        return np.interp(np.arange(DELAY_CODES), self.part_codes, self.part_mean_ps) + sigma * self.part_sigma_bound_ps

    # sampling instants

    @property
    def trim_shift_ps(self):
        """Change of the odd timing at each trim code, against trim code 0."""
        return self.dcc_odd_ps - self.dcc_even_ps

    def duty_ps(self, delay_code, dcc_code=0, part_sigma=0.0):
        """Odd timing error of a part at a delay code and trim code, in ps."""
        self._need_read()
        code = _code(delay_code, DELAY_CODES, "delay code")
        dev = self.part_dev_ps(code, part_sigma)
        return float(self.odd_ps[code] + dev + self.trim_shift_ps[_trim(dcc_code)])

    def edges(self, delay_code, dcc_code=0, part_sigma=0.0):
        """clk_e and clk_o sampling instants before folding, on the pulse's time axis.

        even = read_reference_ps + delay_ps[n] + aperture_ps + dcc_even_ps[c + 31]
        odd  = even + UI + odd_ps[n] + dev(n) + (dcc_odd_ps - dcc_even_ps)[c + 31]
        """
        code = _code(delay_code, DELAY_CODES, "delay code")
        trim = _trim(dcc_code)
        even = self.reference_ps + self.delay_ps[code] + self.aperture_ps + self.dcc_even_ps[trim]
        odd = even + UI_PS + self.duty_ps(code, dcc_code, part_sigma)
        return float(even), float(odd)

    def instants(self, delay_code, dcc_code=0, part_sigma=0.0):
        """clk_e and clk_o sampling instants of the victim bit, on the pulse's time axis.

        Each is folded by whole UIs to lie within half a UI of the bit window's centre,
        because every bit sees the same strobe phase one UI on.
        """
        self._need_read()
        even, odd = self.edges(delay_code, dcc_code, part_sigma)
        centre = self.window_ps + UI_PS / 2
        fold = lambda instant: instant - UI_PS * round((instant - centre) / UI_PS)
        return fold(even), fold(odd)

    def _ideal_trims(self, part_sigma):
        """Trim code at every delay code that leaves the smallest odd timing error.

        Ties go to the code nearest 0.
        """
        codes = np.arange(DCC_CODES) - DCC_ZERO
        order = np.argsort(np.abs(codes), kind="stable")
        dev = self._part_dev_table(part_sigma)
        residual = np.abs((self.odd_ps + dev)[:, None] + self.trim_shift_ps[None, order])
        return codes[order][np.argmin(residual, axis=1)]

    def ideal_trim(self, delay_code, part_sigma=0.0):
        """Trim code that leaves the smallest odd timing error at a delay code."""
        self._need_read()
        return int(self._ideal_trims(part_sigma)[_code(delay_code, DELAY_CODES, "delay code")])

    @property
    def trim_step_ps(self):
        """Mean step of the odd timing over the trim's range."""
        shift = self.trim_shift_ps
        return float((shift[-1] - shift[0]) / (DCC_CODES - 1))

    def thresholds(self, vref_codes):
        """Decision level of each bit: its VREF and the mean of its two samplers' offsets."""
        self._need_read()
        codes = list(vref_codes)
        if len(codes) != BITS:
            raise ModelError(f"need {BITS} VREF codes, got {len(codes)}")
        codes = [_code(code, VREF_CODES, f"VREF code of bit {bit}") for bit, code in enumerate(codes)]
        even, odd = self.bit_offsets_mv()
        return self.vref_v[codes] + (even + odd) / 2e3

    # eye and margins

    def shape(self):
        """Peak-distortion inner eye of the read path on a padded time axis."""
        self._need_read()
        if self._shape is None:
            victim = padded(self.victim)
            aggressors = [padded(pulse) for pulse in self.aggressors]
            top, bottom = pda(victim, aggressors, self.zero_v)
            self._shape = (victim.times(), top, bottom)
        return self._shape

    def pda_eye(self):
        """Peak-distortion eye: height at the best phase and width at that phase's mid level."""
        time, top, bottom = self.shape()
        return eye_figures(time, top, bottom)

    def budget(self):
        """Budget terms, the same at every trained point of a corner."""
        self._need_read()
        return Budget(rj_ps_rms=RJ_PS_RMS, dj_ps=DJ_PS, drift_ps=self.drift_ps,
                      noise_mv_rms=self.receiver_noise_mv,
                      offset_diff_3sigma_mv=self.offset_diff_3sigma_mv, kick_mv=self.kick_mv)

    def contour(self, budget):
        time, top, bottom = self.shape()
        return contour(time, top, bottom, budget)

    def margins(self, vref_codes, delay_code, dcc_code=0, part_sigma=0.0):
        """Voltage (mV) and time (UI) margin of a part at its trained point, worst bit and edge.

        part_sigma names the strobe part (0 for the nominal one) and dcc_code the trim it
        was trained to.
        """
        levels = self.thresholds(vref_codes)
        _code(delay_code, DELAY_CODES, "delay code")
        shape = self.contour(self.budget())
        detail = []
        for edge, instant in zip(("e", "o"), self.instants(delay_code, dcc_code, part_sigma)):
            for bit, level in enumerate(levels):
                detail.append(dict(bit=bit, edge=edge, instant_ps=float(instant), level_v=float(level),
                                   margin_mv=float(1e3 * voltage_margin(shape, instant, level)),
                                   margin_ui=float(time_margin(shape, instant, level) / UI_PS)))
        margin_mv = min(item["margin_mv"] for item in detail)
        margin_ui = min(item["margin_ui"] for item in detail)
        return margin_mv, margin_ui, detail

    def judged_margins(self, points):
        """Margins of the judged strobe parts at their own trained points, and the worst.

        points maps each of judged_parts() to that part's (vref_codes, delay_code, dcc_code).
        Returns (margin_mv, margin_ui, parts), the worst voltage and the worst time margin
        over the parts, and parts mapping each part to its own (margin_mv, margin_ui).
        """
        missing = [part for part in self.judged_parts() if part not in points]
        if missing:
            raise ModelError(f"no trained point for the strobe parts at {missing} sigma")
        parts = {}
        for part in self.judged_parts():
            vref_codes, delay_code, dcc_code = points[part]
            parts[part] = self.margins(vref_codes, delay_code, dcc_code, part)[:2]
        margin_mv = min(value[0] for value in parts.values())
        margin_ui = min(value[1] for value in parts.values())
        return margin_mv, margin_ui, parts

    def best_point(self, part_sigma=0.0):
        """VREF codes, delay code and trim code at the centre of the contour on the code grids.

        At each delay code the trim is the one that leaves the part the smallest odd timing
        error. The delay code is the middle of the run of codes with the widest vertical
        opening at both edges, and each bit's VREF code is the one nearest the middle of that
        opening less the bit's offset.
        """
        self._need_read()
        trims = self._ideal_trims(part_sigma)
        shape = self.contour(self.budget())
        opening, middle = [], []
        for code in range(DELAY_CODES):
            even, odd = self.instants(code, int(trims[code]), part_sigma)
            top = min(np.interp(even, shape.time_ps, shape.top_contour_v),
                      np.interp(odd, shape.time_ps, shape.top_contour_v))
            bottom = max(np.interp(even, shape.time_ps, shape.bottom_contour_v),
                         np.interp(odd, shape.time_ps, shape.bottom_contour_v))
            opening.append(top - bottom)
            middle.append((top + bottom) / 2)
        opening = np.array(opening)
        best = int(np.argmax(opening))
        last = best
        while last + 1 < DELAY_CODES and opening[last + 1] >= opening[best] - 1e-6:
            last += 1
        delay_code = (best + last) // 2
        even, odd = self.bit_offsets_mv()
        targets = middle[delay_code] - (even + odd) / 2e3
        vref_codes = [int(np.argmin(np.abs(self.vref_v - target))) for target in targets]
        return vref_codes, delay_code, int(trims[delay_code])

    def best_margins(self):
        """Worst margins of the judged strobe parts, each at its own best point."""
        parts = self.judged_parts()
        return self.judged_margins({part: self.best_point(part) for part in parts})[:2]

    def _copy(self):
        """A shallow copy whose fields can be replaced without touching this model."""
        copy = object.__new__(LinkModel)
        copy.__dict__.update(self.__dict__)
        return copy

    def receiver_bound(self):
        """Margins at the best point with no sampler offset, duty-cycle error or drift.

        Jitter, noise and the code grids stay in, so this is what the pulses leave for a
        receiver without mismatch. The samplers' offsets also leave the decision levels, the
        strobe has no mismatch draws, and clk_o sits exactly one UI after clk_e at every trim
        code.
        """
        self._need_read()
        bound = self.with_even_strobe(0.0)
        bound.offset_e_mv = np.zeros_like(self.offset_e_mv)
        bound.offset_o_mv = np.zeros_like(self.offset_o_mv)
        bound.offset_diff_3sigma_mv = 0.0
        bound.duty_error_ps = 0.0
        margin_mv, margin_ui, _ = bound.margins(*bound.best_point())
        return margin_mv, margin_ui

    def with_even_strobe(self, odd_ps):
        """A copy whose strobe has no mismatch draws, no drift, no trim shift and the given
        odd timing at every delay code."""
        even = self._copy()
        even.odd_ps = np.full(DELAY_CODES, float(odd_ps))
        even.dcc_even_ps = np.zeros(DCC_CODES)
        even.dcc_odd_ps = np.zeros(DCC_CODES)
        even.part_codes = np.zeros(0, dtype=int)
        even.part_odd_ps = np.zeros((0, 0))
        even.part_mean_ps = even.part_sigma_ps = np.zeros(0)
        even.part_sigma_pooled_ps = even.part_sigma_bound_ps = 0.0
        even.drift_ps = 0.0
        return even

    # drift after training

    @property
    def base(self):
        """The model as its tables were taken, before any move."""
        return self if self._base is None else self._base

    @property
    def condition(self):
        """(temp_c, vdd, zq_rerun) of the point the model stands at, None without a drift table."""
        if self._condition is not None:
            return self._condition
        if self.drift is None:
            return None
        return (self.drift.own.temp_c, self.drift.own.vdd, False)

    def _need_drift(self):
        if self.drift is None:
            raise ModelError("this model has no drift table, so it cannot be moved in temperature or VDD")
        return self.drift

    def _point(self, temp_c, vdd):
        own = self._need_drift().own
        temp_c = own.temp_c if temp_c is None else _number(temp_c, "temp_c")
        vdd = own.vdd if vdd is None else _number(vdd, "vdd")
        return temp_c, vdd

    def drift_at(self, delay_code, temp_c, vdd=None):
        """(d_delay_ps, d_odd_ps, d_ctle_ps, termination_ohm) at a delay code and (temp_c, vdd).

        The changes are against the drift table's own point, and vdd None is the corner's
        own VDD.
        """
        table = self._need_drift()
        code = _code(delay_code, DELAY_CODES, "delay code")
        temp_c, vdd = self._point(_number(temp_c, "temp_c"), vdd)
        delay, odd, ctle, termination = table.change([code], temp_c, vdd)[:, 0]
        return float(delay), float(odd), float(ctle), float(table.own.termination_ohm + termination)

    def moved(self, temp_c, vdd=None, zq_rerun=False):
        """The model at another temperature and VDD, its codes and trims as trained.

        At every code delay_ps gains d_delay - d_ctle, because the data's own path through
        the equaliser slows too, and odd_ps gains d_odd. The read pulses and the all-zero
        level scale with the termination divider, R / (R + 40) against R0 / (R0 + 40),
        unless zq_rerun brings the termination back to R0. A moved model is moved again
        from its base, not from where it stands.
        """
        base = self.base
        base._need_read()
        table = base._need_drift()
        temp_c, vdd = base._point(_number(temp_c, "temp_c"), vdd)
        if not isinstance(zq_rerun, (bool, np.bool_)):
            raise ModelError(f"zq_rerun {zq_rerun!r} is not true or false")
        delay, odd, ctle, termination = table.change(np.arange(DELAY_CODES), temp_c, vdd)
        ohm = table.own.termination_ohm + float(termination[0])
        if ohm <= 0:
            raise ModelError(f"the termination at {temp_c:g} C, {vdd:g} V extrapolates to {ohm:.3g} ohm")
        gain = 1.0 if zq_rerun else termination_divider(ohm) / termination_divider(table.own.termination_ohm)

        # move the strobe and scale the read pulses
        moved = base._copy()
        moved.delay_ps = base.delay_ps + delay - ctle
        moved.odd_ps = base.odd_ps + odd
        moved.victim = Pulse(base.victim.start_ps, gain * base.victim.values)
        moved.aggressors = [Pulse(pulse.start_ps, gain * pulse.values) for pulse in base.aggressors]
        moved.zero_v = gain * base.zero_v
        moved._shape = None
        moved._base = base
        moved._condition = (temp_c, vdd, bool(zq_rerun))
        return moved

    def drift_margins(self, points, temp_c, vdd=None, zq_rerun=True):
        """judged_margins of the trained points on the model moved to (temp_c, vdd)."""
        return self.moved(temp_c, vdd, zq_rerun).judged_margins(points)

    # other channels

    def rescaled(self, ratio):
        """A copy whose read pulses are multiplied in frequency by ratio(f in Hz)."""
        self._need_read()
        copy = self._copy()
        copy.victim = rescale(self.victim, ratio)
        copy.aggressors = [rescale(pulse, ratio) for pulse in self.aggressors]
        copy.window_ps = bit_window_start(copy.victim)
        copy._shape = None
        return copy

    def at_loss(self, loss_db):
        """The model with the trace at loss_db at 4 GHz instead of the loss it was taken at."""
        return self.rescaled(loss_ratio(self.loss_db, loss_db))

    def margin_at_loss(self, loss_db):
        """Worst margins of the judged strobe parts at their best points, the trace at loss_db."""
        return self.at_loss(loss_db).best_margins()

    def reach_db(self, low_db=1.0, high_db=20.0, steps=12):
        """Largest trace loss at 4 GHz with both margins positive, by bisection.

        Returns high_db when the margins hold even there, and 0 when they fail at low_db.
        """
        self._need_read()
        return last_passing(lambda loss: min(self.margin_at_loss(loss)) > 0, low_db, high_db, steps)

    def pad_capacitance_study(self, ip_ff=270.0, plan_ff=60.0, reach=True):
        """Eye, margins and reach with the IP's pad capacitance against the plan's.

        The pulses were taken with ip_ff beside the 200 fF bench pad. The plan's pad is
        reached by the load ratio of a matched line ending in 40 ohm and C.
        """
        self._need_read()
        plan = self.rescaled(pad_ratio(BENCH_PAD_FF + ip_ff, BENCH_PAD_FF + plan_ff))
        rows = {}
        for name, model in (("ip", self), ("plan", plan)):
            margin_mv, margin_ui = model.best_margins()
            eye = model.pda_eye()
            rows[name] = dict(pad_ff=BENCH_PAD_FF + (ip_ff if name == "ip" else plan_ff),
                              eye_mv=eye.height * 1e3, eye_ui=eye.width_ui,
                              margin_mv=margin_mv, margin_ui=margin_ui,
                              reach_db=model.reach_db() if reach else None)
        return rows

    # agreement with the lane

    def lane_eye_mv(self, read_bits, aggressor1_bits, aggressor2_bits, aggressor_offsets_ui=(0, 0)):
        """Eye height of the model's waveform of a bit pattern, folded as the lane folds its own."""
        self._need_read()
        bits = np.asarray(read_bits)
        for name, stream in (("aggressor1_bits", aggressor1_bits), ("aggressor2_bits", aggressor2_bits)):
            if len(stream) < bits.size:
                raise ModelError(f"{name} is shorter than read_bits")
        time, volts = waveform(self.victim, self.aggressors, self.zero_v, bits,
                               [aggressor1_bits[:bits.size], aggressor2_bits[:bits.size]],
                               aggressor_offsets_ui)
        try:
            eye = measure.fold_eye(time * 1e-12, volts, self.window_ps * 1e-12, bits)
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
        return eye.height * 1e3

    # logic bench

    def answers(self, seed):
        return Answers(self, seed)

    # files

    def to_json(self, path, generated_by=None):
        if self._base is not None:
            raise ModelError("a moved model is not written to a file; write its base and move that")
        data = {"corner_params": self.corner_params, "zq": self._zq_dict()}
        if self.has_read:
            data.update(pulses=_plain(self.pulses, PULSE_FIELDS),
                        strobe=dict(delay_ps=self.delay_ps.tolist(), odd_ps=self.odd_ps.tolist(),
                                    duty_error_ps_worst=self.duty_error_ps, drift_ps=self.drift_ps,
                                    step_ps=float(np.max(np.abs(np.diff(self.delay_ps)))),
                                    range_ps=float(self.delay_ps[-1] - self.delay_ps[0]),
                                    duty_code=self.duty_code, dcc_even_ps=self.dcc_even_ps.tolist(),
                                    dcc_odd_ps=self.dcc_odd_ps.tolist(),
                                    part_codes=[int(code) for code in self.part_codes],
                                    part_odd_ps=self.part_odd_ps.tolist()),
                        sampler=dict(offset_e_mv=self.offset_e_mv.tolist(),
                                     offset_o_mv=self.offset_o_mv.tolist(),
                                     offset_diff_3sigma_mv=self.offset_diff_3sigma_mv,
                                     aperture_ps=self.aperture_ps,
                                     noise_mv_rms=self.sampler_noise_mv,
                                     vref_v=self.vref_v.tolist(),
                                     vref_step_mv_max=float(np.max(np.diff(self.vref_v)) * 1e3)))
            if self.ctle is not None:
                data["ctle"] = dict(self.ctle)
        if self.drift is not None:
            data["drift"] = self.drift.to_dict()
        if generated_by:
            data["generated_by"] = generated_by
        Path(path).write_text(json.dumps(data) + "\n")
        return Path(path)

    def _zq_dict(self):
        return dict(vddq=self.vddq, ref_v=self.zq_ref_v, pd_node_v=self.pd_node_v.tolist(),
                    pu_node_table=np.round(self.pu_node_table, 7).tolist(),
                    cmp_offset_mv_3sigma=self.cmp_offset_mv_3sigma,
                    cmp_noise_mv_rms=self.cmp_noise_mv_rms,
                    cmp_up_when_input_above_ref=self.cmp_up_when_input_above_ref)

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no model file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(data, dict) or "zq" not in data or "corner_params" not in data:
            raise ModelError(f"{path}: no zq tables or corner_params")
        zq = data["zq"]
        if not isinstance(zq, dict):
            raise ModelError(f"{path}: zq is not a table")
        if "pulses" not in data:
            if data.get("drift") is not None:
                raise ModelError(f"{path}: a drift table without read tables")
            return cls.for_zq(zq, data["corner_params"])
        for key in ("strobe", "sampler"):
            if not isinstance(data.get(key), dict):
                raise ModelError(f"{path}: no {key} tables")
        pulses = data["pulses"]
        if not isinstance(pulses, dict):
            raise ModelError(f"{path}: pulses is not a table")
        try:
            return cls(pulses, zq, data["strobe"], data["sampler"], data["corner_params"], data.get("ctle"),
                       data.get("drift"))
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None


# the read equaliser's DC gain, its noise with the samplers' referred to the pad, and the
# samplers' kick left at each other's aperture, referred to the pad
CTLE_FIELDS = ("dc_gain", "noise_pad_mv_rms", "kick_mv", "boost_code")

PULSE_FIELDS = ("dt_ps", "read_victim", "read_aggressors", "read_zero_v", "read_reference_ps",
                "write_victim", "write_aggressors", "write_zero_v", "write_reference_ps",
                "write_latency_ps")


def _has(source, name):
    return name in source if isinstance(source, dict) else hasattr(source, name)


def _plain(source, names):
    """Plain lists and floats of the named fields, for JSON."""
    result = {}
    for name in names:
        value = _get(source, name)
        if isinstance(value, (list, tuple, np.ndarray)):
            value = np.asarray(value, dtype=float).tolist()
        else:
            value = float(value)
        result[name] = value
    return result


def step_beside(table, code):
    """The larger step of a table beside a code."""
    steps = []
    if code > 0:
        steps.append(abs(table[code] - table[code - 1]))
    if code + 1 < len(table):
        steps.append(abs(table[code + 1] - table[code]))
    return float(max(steps))


@dataclass
class PdaEye:
    height: float       # V
    width_ui: float
    centre_ps: float
    level: float        # V


def eye_figures(time, top, bottom):
    """Opening at the best phase, and the width at that opening's mid level."""
    opening = top - bottom
    best = int(np.argmax(opening))
    height = float(opening[best])
    level = float(top[best] + bottom[best]) / 2
    if height <= 0:
        return PdaEye(height, 0.0, float(time[best]), level)
    margin = np.minimum(top - level, level - bottom)
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    step = time[1] - time[0]
    left_edge = time[left] - (step * margin[left] / (margin[left] - margin[left - 1]) if left > 0 else 0)
    right_edge = time[right] + (step * margin[right] / (margin[right] - margin[right + 1])
                                if right < margin.size - 1 else 0)
    return PdaEye(height, (right_edge - left_edge) / UI_PS, float(time[best]), level)


# Spectral rescaling

def last_passing(passes, low, high, steps):
    """The largest value that passes, by bisection between low and high in steps halvings.

    Returns high when it passes, and 0 when low fails.
    """
    if passes(high):
        return float(high)
    if not passes(low):
        return 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return float(low)


def rescale(pulse, ratio):
    """Pulse times a transfer ratio in frequency, tapered to zero over RESCALE_CUTOFF_HZ."""
    return Pulse(pulse.start_ps, scaled_in_frequency(pulse.values, pulse.step_ps, ratio))


def scaled_in_frequency(values, step_ps, ratio):
    """Samples every step_ps times a transfer ratio(f in Hz), tapered to zero over
    RESCALE_CUTOFF_HZ, on the same points."""
    values = np.asarray(values, dtype=float)
    count = 1 << int(math.ceil(math.log2(4 * values.size)))
    frequency = np.fft.rfftfreq(count, step_ps * 1e-12)
    low, high = RESCALE_CUTOFF_HZ
    taper = np.clip((high - frequency) / (high - low), 0, 1)
    taper = 0.5 - 0.5 * np.cos(np.pi * taper)
    band = frequency < high
    factor = np.zeros(frequency.size, dtype=complex)
    factor[band] = np.asarray(ratio(frequency[band]), dtype=complex) * taper[band]
    return np.fft.irfft(np.fft.rfft(values, count) * factor, count)[:values.size]


def loss_ratio(from_db, to_db):
    """H_to(f) / H_from(f) of the bench trace, from the channel's own ladder.

    The ladder's lossless LC cells cut off above about 30 GHz, where both transfers fall
    by more than 100 dB and their ratio grows without bound, so rescale tapers it out
    over RESCALE_CUTOFF_HZ.
    """
    from . import channel

    source = channel.design(from_db)
    target = channel.design(to_db)
    return lambda frequency: channel.ladder_s21(target, frequency) / channel.ladder_s21(source, frequency)


def pad_ratio(from_ff, to_ff, ohms=TERMINATION_OHM, line_ohms=LINE_OHM):
    """Change of the voltage across a far-end load R || C when C goes from one value to another.

    On a matched line the load voltage goes as 1 + Gamma = 2 Z / (Z + Z0).
    """
    def through(capacitance, frequency):
        load = ohms / (1 + 2j * np.pi * frequency * ohms * capacitance * 1e-15)
        return 2 * load / (load + line_ohms)

    return lambda frequency: through(to_ff, frequency) / through(from_ff, frequency)


# Answers for the logic bench

class Answers:
    """The analog side of the logic: ZQ comparator decisions and training reads.

    Every draw comes from one generator seeded by the caller. The ZQ comparator's offset is
    drawn once, from a normal with a third of the 3-sigma offset. read_slip is the read
    path's latency beyond whole words, in bits (0 to 15). It is the slip at which the band of
    delay codes that holds code 255 is read, on the nominal strobe at trim 0 with the eye in
    place, and a band n UI lower in delay is read n bits later (slip_at). part_sigma names
    the strobe part whose reads these are (0 for the nominal part, see LinkModel.part_dev_ps).
    """

    def __init__(self, model, seed):
        self.model = model
        self.base_model = model
        self.corner = model.corner
        self.ui_ps = UI_PS
        self.zq_present = True
        self.eye_offset_ps = 0.0
        self.vref_offset_mv = 0.0
        self.read_slip = 0
        self.part_sigma = 0.0
        self.rng = np.random.default_rng(seed)
        self.cmp_offset_v = self.rng.normal(0.0, model.cmp_offset_mv_3sigma / 3e3)
        self._waves = {}
        # held from here on, so that a moved strobe reads its bands at other slips
        self.edge_reference = self._even_ui(DELAY_CODES - 1, 0) if model.has_read else None

    def move(self, temp_c=None, vdd=None, zq_rerun=False):
        """Answer from the trained-on model moved to (temp_c, vdd), None being the corner's own.

        The read slip, the part, the offsets and the generator carry over, and every move
        starts again from base_model.
        """
        temp_c, vdd = self.base_model._point(temp_c, vdd)
        self.model = self.base_model.moved(temp_c, vdd, zq_rerun)
        self._waves = {}

    @property
    def condition(self):
        """(temp_c, vdd, zq_rerun) of the model the answers come from."""
        return self.model.condition

    def zq_decide(self, mode, code, pd_code=None):
        """1 when the comparator's up output is high for this code."""
        model = self.model
        code = _code(code, ZQ_CODES, f"{mode} code")
        if mode == "pd":
            node = model.pd_node_v[code] if self.zq_present else model.vddq
        elif mode == "pu":
            if pd_code is None:
                raise ModelError("a pu decision needs the pd_code of the replica pull-down")
            node = model.pu_node_table[_code(pd_code, ZQ_CODES, "pd code"), code]
        else:
            raise ModelError(f"ZQ mode {mode!r} is not 'pd' or 'pu'")
        noise = self.rng.normal(0.0, model.cmp_noise_mv_rms * 1e-3)
        above = node > model.zq_ref_v + self.cmp_offset_v + noise
        return int(above == model.cmp_up_when_input_above_ref)

    def waves(self, burst=0):
        """Each bit's pad waveform for one burst, its neighbours' bursts as its aggressors."""
        model = self.model
        model._need_read()
        if burst not in self._waves:
            pattern = [training_burst(bit, burst) for bit in range(BITS)]
            waves = []
            for bit in range(BITS):
                neighbours = [pattern[(bit - 1) % BITS], pattern[(bit + 1) % BITS]]
                waves.append(waveform(model.victim, model.aggressors, model.zero_v, pattern[bit], neighbours))
            self._waves[burst] = waves
        return self._waves[burst]

    def _even_ui(self, delay_code, dcc_code):
        """Whole UIs from the start of bit 0's window to the clk_e edge, with the eye in place."""
        even, _ = self.model.edges(delay_code, dcc_code, self.part_sigma)
        return math.floor((even - self.model.window_ps - self.eye_offset_ps) / UI_PS)

    def slip_at(self, delay_code, dcc_code=0):
        """Slip at which the burst is read at a delay code and trim, which may lie outside 0 to 15.

        The strobe's edges fill the read words in turn from the first edge after the static
        preamble, and each edge decides the bit whose window it falls in. A strobe k UI later
        therefore decides bits k places on, and the burst is read k bits earlier.
        """
        self.model._need_read()
        return _slip(self.read_slip) + self.edge_reference - self._even_ui(delay_code, dcc_code)

    def on_even_sampler(self, delay_code=None, dcc_code=0):
        """True for each burst bit that the clk_e sampler decides.

        The retimer's nibbles run even, odd, even, odd from the start of each read word, so
        burst bit j, which lands slip + j bits into the words, is an even sampler's when
        slip + j is even. The slip is read_slip, or that of a delay code when one is given.
        """
        slip = _slip(self.read_slip) if delay_code is None else self.slip_at(delay_code, dcc_code)
        return (slip + np.arange(TRAINING_BITS)) % 2 == 0

    def _decide(self, vref_codes, delay_code, dcc_code, burst, positions):
        """Each bit's decisions at read-word positions, against VREF, offset and noise.

        Position p is decided by the clk_e sampler when p is even and by clk_o when it is odd,
        at the edge (p - slip) UI after the one in bit 0's window. Each read draws a noise value
        for every burst bit, in the burst's order, and one for every position of the words, so
        that a burst bit meets the same noise at any slip and in a read or a stream.
        """
        model = self.model
        model._need_read()
        codes = [_code(code, VREF_CODES, f"VREF code of bit {bit}") for bit, code in enumerate(vref_codes)]
        if len(codes) != BITS:
            raise ModelError(f"need {BITS} VREF codes, got {len(codes)}")
        positions = np.asarray(positions)
        even, odd = model.edges(delay_code, dcc_code, self.part_sigma)
        back = UI_PS * self._even_ui(delay_code, dcc_code)
        on_even = positions % 2 == 0
        ahead = positions - self.slip_at(delay_code, dcc_code)
        instants = np.where(on_even, even - back, odd - UI_PS - back) + ahead * UI_PS - self.eye_offset_ps
        in_burst = (ahead >= 0) & (ahead < TRAINING_BITS)
        draw = np.where(in_burst, np.clip(ahead, 0, TRAINING_BITS - 1),
                        TRAINING_BITS + np.clip(positions, 0, STREAM_BITS - 1))

        offset_e, offset_o = model.bit_offsets_mv()
        received = []
        for bit, (time, volts) in enumerate(self.waves(burst)):
            offset = np.where(on_even, offset_e[bit], offset_o[bit]) * 1e-3
            noise = self.rng.normal(0.0, model.receiver_noise_mv * 1e-3, TRAINING_BITS + STREAM_BITS)[draw]
            level = model.vref_v[codes[bit]] + offset + noise
            sampled = np.interp(instants, time, volts) + self.vref_offset_mv * 1e-3
            received.append([int(value) for value in sampled > level])
        return received

    def training_read(self, vref_codes, delay_code, dcc_code=0, burst=0):
        """The eight samplers' bits for one burst, aligned with TRAINING_PATTERN (burst 0) or
        TRIM_PATTERN (burst 1).

        The bits are those read at the delay code's own slip (slip_at), so every band of
        delay codes returns the burst, each at its own slip.
        """
        self.model._need_read()
        slip = self.slip_at(delay_code, dcc_code)
        return self._decide(vref_codes, delay_code, dcc_code, burst, slip + np.arange(TRAINING_BITS))

    def training_stream(self, vref_codes, delay_code, dcc_code=0, burst=0):
        """Each bit's read words for one burst, STREAM_BITS bits, bit 0 first.

        Every position is decided on the waveform, the idle bus before and after the burst
        too. The burst starts slip_at(delay_code, dcc_code) bits in, and bits that fall
        outside the words are lost.
        """
        _slip(self.read_slip)
        return self._decide(vref_codes, delay_code, dcc_code, burst, np.arange(STREAM_BITS))


# Synthetic model

SYNTHETIC = {
    # corner: vddq, rise sigma ps, delay range ps, aperture ps, odd ps, duty ps, drift ps,
    #         pd crossing, pu crossing
    "tt": (0.500, 34.0, 298.0, 25.0, 0.6, 1.2, 2.0, 57, 48),
    "ss": (0.475, 36.0, 415.0, 30.0, 1.0, 1.5, 3.0, 99, 110),
    "ff": (0.525, 32.0, 227.0, 20.0, 0.4, 1.0, 1.5, 37, 27),
}
SYNTHETIC_DCC = {
    # corner: trim step ps, draws' mean odd timing less the nominal ps, sigma at codes 0 and 255 ps
    "tt": (0.88, -1.0, 2.5, 3.5),
    "ss": (1.14, -2.6, 5.0, 6.2),
    "ff": (0.70, -0.8, 1.8, 2.5),
}
SYNTHETIC_PART_CODES = (0, 64, 128, 192, 255)
SYNTHETIC_PART_DRIFT_PS = 1.0       # sigma of each draw's own change from code 0 to 255
SYNTHETIC_DUTY_CODE = 128
SYNTHETIC_DT_PS = 1.0
SYNTHETIC_LAUNCH_PS = 200.0
SYNTHETIC_FLIGHT_PS = 300.0
SYNTHETIC_TAIL = (0.25, 120.0)      # share of the step in the slow tail, its time constant ps
SYNTHETIC_ECHO = (0.2, 240.0)       # reflection, share of the pulse and its delay ps
SYNTHETIC_XTALK = (0.012, 0.008)    # far-end crosstalk, share of UI times dV/dt

# drift at tt; ss and ff scale the strobe figures by their delay range against tt's
SYNTHETIC_CONDITIONS = {
    "tt": ((25.0, 0.700), (-10.0, 0.700), (105.0, 0.700), (25.0, 0.665), (25.0, 0.735)),
    "ss": ((105.0, 0.665), (-10.0, 0.665), (105.0, 0.735)),
    "ff": ((-10.0, 0.735), (105.0, 0.735), (-10.0, 0.665)),
}
SYNTHETIC_DRIFT_CODES = (0, 64, 128, 192, 255)
SYNTHETIC_REFERENCE = (25.0, 0.700)     # C, V from which the moves below are counted
SYNTHETIC_INSERTION_PS = 268.0          # strobe path delay at code 0
SYNTHETIC_HEAT_RANGE_C = (-10.0, 105.0)
SYNTHETIC_HEAT_PS_PER_C = (0.24, 0.47)  # mean over the range, at codes 0 and 255
SYNTHETIC_COLD_SHARE = 0.36             # share of that move that lies below 25 C
SYNTHETIC_SUPPLY_PS_PER_MV = (-0.4, -1.0)   # at codes 0 and 255
SYNTHETIC_ODD_PS_PER_C = 0.016
SYNTHETIC_CTLE_PS = 11.3                # equaliser group delay at 25 C
SYNTHETIC_CTLE_PS_PER_C = 0.02
SYNTHETIC_TERMINATION = ((-10.0, 39.1), (25.0, 40.1), (105.0, 42.5))    # C, ohm


def step_response(time_ps, final_v, sigma_ps, share, tau_ps):
    """Gaussian edge with a share of the step arriving through an exponential tail."""
    x = np.asarray(time_ps, dtype=float)
    fast = ndtr(x / sigma_ps)
    exponent = np.minimum(-x / tau_ps + sigma_ps ** 2 / (2 * tau_ps ** 2), 50.0)
    slow = fast - np.exp(exponent) * ndtr(x / sigma_ps - sigma_ps / tau_ps)
    return final_v * ((1 - share) * fast + share * slow)


def synthetic_pulses(vddq, sigma_ps):
    """One-UI pulses of a smooth analytic channel, on the axis that pulses.extract uses."""
    time = np.arange(0.0, 4000.0, SYNTHETIC_DT_PS)
    arrival = SYNTHETIC_LAUNCH_PS + SYNTHETIC_FLIGHT_PS
    share, tau = SYNTHETIC_TAIL
    echo, delay = SYNTHETIC_ECHO

    # settle to VDDQ/2 with the reflection included
    step = lambda t: (step_response(t - arrival, vddq / 2, sigma_ps, share, tau)
                      + echo * step_response(t - arrival - delay, vddq / 2, sigma_ps, share, tau)) / (1 + echo)
    victim = step(time) - step(time - UI_PS)
    slope = np.gradient(victim, SYNTHETIC_DT_PS)
    aggressors = [(-k * UI_PS * slope).tolist() for k in SYNTHETIC_XTALK]
    write = step(time - 50.0) - step(time - 50.0 - UI_PS)
    write_slope = np.gradient(write, SYNTHETIC_DT_PS)
    return Pulses(dt_ps=SYNTHETIC_DT_PS, read_victim=victim.tolist(), read_aggressors=aggressors,
                  read_zero_v=0.0, read_reference_ps=arrival - UI_PS / 2 + 5.0,
                  write_victim=write.tolist(),
                  write_aggressors=[(-k * UI_PS * write_slope).tolist() for k in SYNTHETIC_XTALK],
                  write_zero_v=0.0, write_reference_ps=arrival + 50.0 - UI_PS / 2,
                  write_latency_ps=560.0 + SYNTHETIC_FLIGHT_PS)


def synthetic_leg(code, crossing):
    """Leg resistance against code: 160 ohm of resistor and a FET of conductance ~ code + 1."""
    return 160.0 + 80.0 * (crossing + 1) / (np.asarray(code, dtype=float) + 1)


def synthetic_zq(vddq, pd_crossing, pu_crossing, rzq=240.0):
    """ZQ tables whose nodes cross the comparison level between a crossing code and the next."""
    codes = np.arange(ZQ_CODES)
    pd = synthetic_leg(codes, pd_crossing + 0.5)

    # match the pull-up to the replica pull-down at pd_crossing half a code above pu_crossing
    match = (pd[pd_crossing] - 160.0) * (pu_crossing + 1.5) / 80.0 - 1
    pu = synthetic_leg(codes, match)
    pd_node = vddq * pd / (pd + rzq)
    pu_table = vddq * pd[:, None] / (pd[:, None] + pu[None, :])
    return ZqTables(vddq=vddq, ref_v=vddq / 2, pd_node_v=pd_node.tolist(),
                    pu_node_table=pu_table.tolist(), cmp_offset_mv_3sigma=1.5,
                    cmp_noise_mv_rms=0.3, cmp_up_when_input_above_ref=True)


def synthetic_strobe_parts(mean_ps, low_sigma_ps, high_sigma_ps, seed):
    """Mismatch draws of the strobe's odd timing at SYNTHETIC_PART_CODES, one row a draw."""
    rng = np.random.default_rng(seed)
    spread = rng.normal(0.0, 1.0, SEEDS)
    change = rng.normal(0.0, SYNTHETIC_PART_DRIFT_PS, SEEDS)
    share = np.asarray(SYNTHETIC_PART_CODES) / (DELAY_CODES - 1)
    sigma = low_sigma_ps + (high_sigma_ps - low_sigma_ps) * share
    raw = spread[:, None] * sigma[None, :] + change[:, None] * share[None, :]

    # scale each code's draws to exactly the mean and sample sigma asked for
    unit = (raw - raw.mean(axis=0)) / raw.std(axis=0, ddof=1)
    return (mean_ps + unit * sigma[None, :]).tolist()


def synthetic_drift(corner):
    """Drift table of a synthetic corner at SYNTHETIC_CONDITIONS.

    At tt the strobe delay moves from 25 C along straight lines to -10 and 105 C, in all
    0.24 ps/C at code 0 to 0.47 ps/C at code 255 over the range, 36 % of it below 25 C so
    that the path slows faster a degree when cold. It falls by 0.4 to 1.0 ps for each mV
    of VDD above 0.700 V. ss and ff multiply these and the odd timing's move by their
    delay range against tt's. The equaliser and the termination are tt's at every corner.
    """
    scale = SYNTHETIC[corner][2] / SYNTHETIC["tt"][2]
    share = np.asarray(SYNTHETIC_DRIFT_CODES) / (DELAY_CODES - 1)
    reference_c, reference_v = SYNTHETIC_REFERENCE
    cold_c, hot_c = SYNTHETIC_HEAT_RANGE_C
    whole = np.interp(share, (0, 1), SYNTHETIC_HEAT_PS_PER_C) * (hot_c - cold_c)
    heat = [(cold_c, -SYNTHETIC_COLD_SHARE * whole), (reference_c, 0 * whole),
            (hot_c, (1 - SYNTHETIC_COLD_SHARE) * whole)]
    supply_rate = np.interp(share, (0, 1), SYNTHETIC_SUPPLY_PS_PER_MV)

    conditions = []
    for temp_c, vdd in SYNTHETIC_CONDITIONS[corner]:
        moved = piecewise(heat, temp_c) + supply_rate * (vdd - reference_v) * 1e3
        delay = scale * (SYNTHETIC_INSERTION_PS + moved) + SYNTHETIC[corner][2] * share
        odd = SYNTHETIC[corner][4] + scale * SYNTHETIC_ODD_PS_PER_C * (temp_c - reference_c)
        conditions.append(dict(
            temp_c=temp_c, vdd=vdd, delay_ps=delay.tolist(), odd_ps=[odd] * share.size,
            ctle_delay_ps=SYNTHETIC_CTLE_PS + SYNTHETIC_CTLE_PS_PER_C * (temp_c - reference_c),
            termination_ohm=float(piecewise(SYNTHETIC_TERMINATION, temp_c))))
    return dict(codes=list(SYNTHETIC_DRIFT_CODES), conditions=conditions)


def synthetic(corner):
    """A plausible model for a corner, SYNTHETIC: no block was simulated for it.

    The pulse is an analytic edge with a slow tail (about 80 mV by 0.7 UI, centred near
    VDDQ/4), the delay table is linear from 0 ps to the corner's range, VREF runs from
    0.1 to 0.4 VDDQ, the sampler offsets are drawn with sigma 2 mV from a fixed seed, and
    the ZQ tables cross the comparison level between codes near those the lane found
    (pd/pu 57/48 at tt, 99/110 at ss, 37/27 at ff). The trim moves odd_ps by a straight
    line of 0.88, 1.14 and 0.70 ps a code, a negative code moving clk_e and a positive one
    clk_o. Sixteen strobe draws at delay codes 0, 64, 128, 192 and 255 lie -1.0, -2.6 and
    -0.8 ps from the nominal odd timing on average, with a sample sigma that grows linearly
    from 2.5, 5.0 and 1.8 ps at code 0 to 3.5, 6.2 and 2.5 ps at code 255. The drift table
    is synthetic_drift's, at the corner's own temperature and VDD. It serves the logic bench
    until the per-corner model files from the block benches exist.
    """
    if corner not in SYNTHETIC:
        raise ModelError(f"no synthetic model for corner {corner!r}")
    vddq, sigma, span, aperture, odd, duty, drift, pd_cross, pu_cross = SYNTHETIC[corner]
    codes = np.arange(DELAY_CODES)
    trim_step, part_mean, low_sigma, high_sigma = SYNTHETIC_DCC[corner]
    trims = np.arange(DCC_CODES) - DCC_ZERO
    seed = sorted(SYNTHETIC).index(corner) + 1
    strobe = StrobeTables(delay_ps=(span * codes / (DELAY_CODES - 1)).tolist(),
                          odd_ps=[odd] * DELAY_CODES, duty_error_ps_worst=duty, drift_ps=drift,
                          step_ps=span / (DELAY_CODES - 1), range_ps=span,
                          duty_code=SYNTHETIC_DUTY_CODE,
                          dcc_even_ps=(trim_step * np.maximum(-trims, 0)).tolist(),
                          dcc_odd_ps=(trim_step * np.maximum(trims, 0)).tolist(),
                          part_codes=list(SYNTHETIC_PART_CODES),
                          part_odd_ps=synthetic_strobe_parts(part_mean, low_sigma, high_sigma, 10 + seed))
    rng = np.random.default_rng(seed)
    offset_e = rng.normal(0.0, 2.0, SEEDS)
    offset_o = rng.normal(0.0, 2.0, SEEDS)
    vref = vddq * (0.1 + 0.3 * np.arange(VREF_CODES) / (VREF_CODES - 1))
    sampler = SamplerTables(offset_e_mv=offset_e.tolist(), offset_o_mv=offset_o.tolist(),
                            offset_diff_3sigma_mv=float(3 * np.std(offset_e - offset_o, ddof=1)),
                            aperture_ps=aperture, noise_mv_rms=NOISE_MV_RMS, vref_v=vref.tolist(),
                            vref_step_mv_max=float(np.max(np.diff(vref)) * 1e3))
    zq = synthetic_zq(vddq, pd_cross, pu_cross)
    temp_c, vdd = SYNTHETIC_CONDITIONS[corner][0]
    return LinkModel(synthetic_pulses(vddq, sigma), zq, strobe, sampler,
                     {"corner": corner, "temp": temp_c, "vdd": vdd, "vddq": vddq, "synthetic": True},
                     drift=synthetic_drift(corner))
