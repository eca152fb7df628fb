# ------------------------------------------------------------------------------
# measure.py     figures from converter waveforms and codes
# ------------------------------------------------------------------------------

import dataclasses
import math
import operator
import pathlib

import numpy as np

DATA_BITS = tuple(f"v(d{bit})" for bit in range(8, -1, -1))

LOGIC_LOW       = 0.10      # fraction of vdd
LOGIC_HIGH      = 0.90      # fraction of vdd
MIN_FFT_POINTS  = 16


class MeasureError(Exception):
    """Input that no figure can honestly be measured from."""


# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be a one-dimensional sequence, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}[{bad[0]}] is not finite ({array[bad[0]]})")
    return array


def _finite_scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite ({number})")
    return number


def _positive(value, name):
    number = _finite_scalar(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _integer(value, name):
    try:
        return operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} must be an integer, got {value!r}") from None


def _names(names, role):
    if isinstance(names, str):
        names = (names,)
    names = tuple(names)
    if not names:
        raise MeasureError(f"no {role} signals given")
    return names


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read a whitespace table whose first line names its columns.

    Returns a dict of column name to numpy array, with every value finite.
    """
    return _read_table(path)[0]


def _read_table(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # header
    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: missing header, the first line holds numbers "
                           "instead of column names (set wr_vecnames before wrdata)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:{header_line}: column names repeated: {', '.join(repeated)}")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header only, no data rows")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: row has {len(fields)} fields, "
                               f"the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            column = next(index for index, field in enumerate(fields) if not _is_number(field))
            raise MeasureError(f"{path}:{number}: field '{fields[column]}' in column "
                               f"{names[column]} is not a number") from None
    table = np.array(rows)
    line_numbers = [number for number, _ in lines[1:]]

    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{line_numbers[row]}: value {table[row, column]} in column "
                           f"{names[column]} is not finite")

    return {name: table[:, index].copy() for index, name in enumerate(names)}, line_numbers


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array. The scale column must be
    present and strictly increasing.
    """
    record, line_numbers = _read_table(path)
    if scale not in record:
        raise MeasureError(f"{path}: no '{scale}' column in the header")
    backward = np.flatnonzero(np.diff(record[scale]) <= 0)
    if backward.size:
        raise MeasureError(f"{path}:{line_numbers[backward[0] + 1]}: {scale} is not strictly "
                           "increasing")
    return record


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _columns(record, names):
    try:
        missing = [name for name in names if name not in record]
    except TypeError:
        raise MeasureError("record must be a mapping of column name to values") from None
    if missing:
        raise MeasureError(f"record has no column {', '.join(missing)}")

    columns = [_finite_array(record[name], f"column {name}") for name in names]
    lengths = {column.size for column in columns}
    if len(lengths) != 1:
        raise MeasureError(f"columns {', '.join(names)} differ in length")
    if columns[0].size < 2:
        raise MeasureError("record has fewer than two time points")
    if np.any(np.diff(columns[0]) <= 0):
        raise MeasureError(f"{names[0]} is not strictly increasing")
    return columns


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold, rising or falling, interpolated."""
    high = values >= threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = values[index], values[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def _last_edge(edges, times):
    padded = np.concatenate(([-np.inf], edges))
    return padded[np.searchsorted(edges, times, side="right")]


# ------------------------------------------------------------------------------
# Output codes
# ------------------------------------------------------------------------------

def extract_codes(record, vdd, strobe="v(valid)", bits=DATA_BITS):
    """Codes read at the middle of every strobe pulse, bits given MSB first.

    Returns (times, codes): the rising crossing of the strobe through vdd/2
    and the code read there. A final pulse cut off by the end of the record
    is dropped, since its middle is unknown. Every other pulse must fall.
    """
    vdd = _positive(vdd, "vdd")
    bits = _names(bits, "bit")
    time, strobe_wave, *bit_waves = _columns(record, ("time", strobe, *bits))
    threshold = vdd / 2

    rises = crossings(time, strobe_wave, threshold, rising=True)
    if rises.size == 0:
        raise MeasureError(f"strobe {strobe} never rises through {threshold:g} V")
    falls = crossings(time, strobe_wave, threshold, rising=False)
    next_fall = np.searchsorted(falls, rises, side="right")
    complete = next_fall < falls.size
    if not complete.any():
        raise MeasureError(f"strobe {strobe} rises at {rises[0]:.6g} s and never falls "
                           "before the record ends")
    rises = rises[complete]
    middle = (rises + falls[next_fall[complete]]) / 2

    # read bits
    codes = np.zeros(rises.size, dtype=np.int64)
    for name, wave in zip(bits, bit_waves):
        level = np.interp(middle, time, wave)
        unclear = np.flatnonzero((level > LOGIC_LOW * vdd) & (level < LOGIC_HIGH * vdd))
        if unclear.size:
            first = unclear[0]
            raise MeasureError(f"bit {name} is at {level[first]:.4g} V at {middle[first]:.6g} s, "
                               f"not a logic level (between {LOGIC_LOW:.0%} and "
                               f"{LOGIC_HIGH:.0%} of vdd)")
        codes = 2 * codes + (level >= threshold)
    return rises, codes


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def coherent_bin(n_points, f_sample, f_target):
    """Odd FFT bin, mutually prime with n_points, nearest to f_target.

    Returns (bin, input frequency in the unit of f_sample). A tie goes to
    the lower bin.
    """
    n_points = _integer(n_points, "n_points")
    if n_points < MIN_FFT_POINTS:
        raise MeasureError(f"a coherent record needs at least {MIN_FFT_POINTS} points, "
                           f"got {n_points}")
    f_sample = _positive(f_sample, "f_sample")
    f_target = _positive(f_target, "f_target")
    if f_target >= f_sample / 2:
        raise MeasureError(f"f_target {f_target:g} is not below half of f_sample {f_sample:g}")

    candidates = np.array([k for k in range(1, (n_points - 1) // 2 + 1, 2)
                           if math.gcd(k, n_points) == 1])
    target = f_target * n_points / f_sample
    best = int(candidates[np.argmin(np.abs(candidates - target))])
    return best, f_sample * best / n_points


def sndr_db(codes, signal_bin=None):
    """SNDR in dB of a coherent record, no window.

    The signal is one bin (signal_bin, or the largest bin above DC up to
    N/2). Noise and distortion are every other bin above DC up to N/2.
    """
    samples = _finite_array(codes, "codes")
    count = samples.size
    if count < MIN_FFT_POINTS:
        raise MeasureError(f"sndr needs at least {MIN_FFT_POINTS} points, got {count}")
    if np.ptp(samples) == 0:
        raise MeasureError("record is constant, there is no signal")

    # one-sided power
    power = np.abs(np.fft.rfft(samples)) ** 2
    weight = np.full(power.size, 2.0)
    weight[0] = 1.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power *= weight

    # signal bin
    top = count // 2
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    else:
        signal_bin = _integer(signal_bin, "signal_bin")
        if not 1 <= signal_bin <= top:
            raise MeasureError(f"signal_bin {signal_bin} is outside 1 to {top} (N/2)")

    signal = power[signal_bin]
    others = np.ones(power.size, dtype=bool)
    others[[0, signal_bin]] = False
    noise = power[others].sum()
    if signal <= 0:
        raise MeasureError(f"bin {signal_bin} holds no signal")
    if noise <= 0:
        raise MeasureError("no noise or distortion in the record, SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class EndpointFit:
    endpoint_error_lsb:         float       # largest |deviation|
    endpoint_error_signed_lsb:  float       # the same deviation, sign kept
    worst_input_v:              float
    lsb_v:                      float
    full_scale_v:               float
    full_scale_ratio:           float
    full_scale_error_pct:       float
    deviations_lsb:             tuple       # in order of rising input


def endpoint_fit(inputs, codes, vref, design_ratio=1.60, bits=9):
    """Deviation from the line through the end points, and the full scale.

    inputs are differential volts in any order, each paired with its code.
    Deviations are in LSB of the endpoint line, so offset is not counted.
    """
    inputs = _finite_array(inputs, "inputs")
    codes = _finite_array(codes, "codes")
    if inputs.size != codes.size:
        raise MeasureError(f"{inputs.size} inputs but {codes.size} codes")
    if inputs.size < 3:
        raise MeasureError(f"endpoint fit needs at least 3 points, got {inputs.size}")
    vref = _positive(vref, "vref")
    design_ratio = _positive(design_ratio, "design_ratio")
    bits = _integer(bits, "bits")
    if bits < 1:
        raise MeasureError(f"bits must be positive, got {bits}")

    order = np.argsort(inputs, kind="stable")
    inputs, codes = inputs[order], codes[order]
    span = inputs[-1] - inputs[0]
    rise = codes[-1] - codes[0]
    if span == 0:
        raise MeasureError(f"all inputs are equal ({inputs[0]:g} V)")
    if rise == 0:
        raise MeasureError(f"end codes are equal ({codes[0]:g}), the endpoint line has no slope")
    if rise < 0:
        raise MeasureError(f"codes run backwards: {codes[0]:g} at the lowest input, "
                           f"{codes[-1]:g} at the highest")

    # endpoint line
    slope = rise / span
    deviations = codes - (codes[0] + slope * (inputs - inputs[0]))
    worst = int(np.argmax(np.abs(deviations)))

    lsb = span / rise
    full_scale = 2 ** bits * lsb
    ratio = full_scale / vref
    return EndpointFit(
        endpoint_error_lsb=float(abs(deviations[worst])),
        endpoint_error_signed_lsb=float(deviations[worst]),
        worst_input_v=float(inputs[worst]),
        lsb_v=float(lsb),
        full_scale_v=float(full_scale),
        full_scale_ratio=float(ratio),
        full_scale_error_pct=float(100 * (ratio / design_ratio - 1)),
        deviations_lsb=tuple(float(value) for value in deviations),
    )


# ------------------------------------------------------------------------------
# Reference array
# ------------------------------------------------------------------------------

ARRAY_RESIDUES = tuple(f"r{bit}" for bit in range(8, -1, -1))
CARRY_CODES    = (63, 64, 127, 128, 255, 256, 383, 384)
MAX_REACH_LSB  = 24


@dataclasses.dataclass(frozen=True)
class ArrayFigures:
    lsb_v:                  float
    full_scale_ratio:       float
    full_scale_error_pct:   float
    weights_lsb:            tuple       # bit 7 first
    carry_dnl_lsb:          dict        # code: DNL of that code
    carry_dnl_worst_lsb:    float       # largest |DNL|, sign kept


def code_threshold(runs, code, lsb_v, bits=9):
    """Differential input in volts at which code - 1 turns into code.

    runs holds the columns path, target, vd and r8 .. r0 of the array bench:
    each row is one forced conversion along the path of a code, with P - N
    just before each decision. The decision that separates code - 1 from
    code is the one of code's lowest set bit, and only the bits above it
    shape its residue, so a pair of runs of one path and target whose path
    shares those bits is interpolated to the residue's zero. Of such pairs,
    the one whose inputs lie nearest the ideal threshold is taken.
    """
    code = _integer(code, "code")
    if not 1 <= code < 2 ** bits:
        raise MeasureError(f"code {code} has no lower neighbour in {bits} bits")
    lsb_v = _positive(lsb_v, "lsb_v")
    bit = (code & -code).bit_length() - 1
    prefix = code >> (bit + 1)
    ideal = (code - 2 ** (bits - 1)) * lsb_v

    try:
        paths, targets, inputs = runs["path"], runs["target"], runs["vd"]
        residues = runs[f"r{bit}"]
    except KeyError as error:
        raise MeasureError(f"array runs lack the column {error.args[0]}") from None
    if np.any(paths != np.round(paths)) or np.any(paths < 0) or np.any(paths >= 2 ** bits):
        raise MeasureError(f"array run paths must be codes from 0 to {2 ** bits - 1}")

    # pairs of one path and target
    pairs = {}
    for path, target, vd, residue in zip(paths.astype(int), targets, inputs, residues):
        if path >> (bit + 1) == prefix:
            pairs.setdefault((path, float(target)), []).append((float(vd), float(residue)))
    pairs = [points for points in pairs.values() if len(points) == 2]
    if not pairs:
        raise MeasureError(f"no pair of runs brackets the threshold of code {code}")
    points = min(pairs, key=lambda pair: abs(pair[0][0] + pair[1][0] - 2 * ideal))

    (low_v, low_r), (high_v, high_r) = sorted(points)
    if high_v == low_v:
        raise MeasureError(f"the pair for code {code} has one input twice ({low_v:g} V)")
    if high_r <= low_r:
        raise MeasureError(f"residue r{bit} does not rise with the input at code {code}")
    crossing = low_v - low_r * (high_v - low_v) / (high_r - low_r)
    if abs(crossing - (low_v + high_v) / 2) > MAX_REACH_LSB * lsb_v:
        raise MeasureError(f"the threshold of code {code} lies {crossing * 1e3:.2f} mV, more than "
                           f"{MAX_REACH_LSB} LSB from its pair of runs")
    return crossing


def array_figures(runs, vref, design_ratio=1.60, bits=9, carries=True):
    """Bit weights, major-carry DNL and full scale from the array bench's runs.

    The LSB is the span from the first to the last transition over its
    2^bits - 2 steps, and full scale is 2^bits LSB, as for the endpoint line.
    Weights are steps of the all-ones path, so bit k's weight is the distance
    from the threshold that decides bit k + 1 to the one that decides bit k.
    Without carries, only the two end thresholds are needed, and weights
    and carry DNL are left empty.
    """
    vref = _positive(vref, "vref")
    design_ratio = _positive(design_ratio, "design_ratio")
    top = 2 ** bits
    ideal_lsb = design_ratio * vref / top

    thresholds = {}

    def threshold(code):
        if code not in thresholds:
            thresholds[code] = code_threshold(runs, code, ideal_lsb, bits)
        return thresholds[code]

    lsb = (threshold(top - 1) - threshold(1)) / (top - 2)
    if lsb <= 0:
        raise MeasureError("the last transition lies below the first")
    ratio = top * lsb / vref
    if not carries:
        return ArrayFigures(
            lsb_v=float(lsb),
            full_scale_ratio=float(ratio),
            full_scale_error_pct=float(100 * (ratio / design_ratio - 1)),
            weights_lsb=(),
            carry_dnl_lsb={},
            carry_dnl_worst_lsb=float("nan"),
        )

    weights = tuple((threshold(top - 2 ** bit) - threshold(top - 2 ** (bit + 1))) / lsb
                    for bit in range(bits - 2, -1, -1))
    dnl = {code: (threshold(code + 1) - threshold(code)) / lsb - 1 for code in CARRY_CODES}
    return ArrayFigures(
        lsb_v=float(lsb),
        full_scale_ratio=float(ratio),
        full_scale_error_pct=float(100 * (ratio / design_ratio - 1)),
        weights_lsb=weights,
        carry_dnl_lsb=dnl,
        carry_dnl_worst_lsb=worst_abs(list(dnl.values())),
    )


# ------------------------------------------------------------------------------
# Sampled error
# ------------------------------------------------------------------------------

SAMPLED_TERMS = ("offset_v", "gain", "cubic_per_v2", "delay_s", "delay_curvature_s_per_v2")


@dataclasses.dataclass(frozen=True)
class SampledError:
    instants:   np.ndarray      # falling edges of track
    inputs:     np.ndarray      # source difference at each edge
    slopes:     np.ndarray      # its slope, V/s
    errors:     np.ndarray      # held P - N less the input
    terms:      dict            # SAMPLED_TERMS
    residual_v: float


def samples(time, track, source, held, vdd, after, hold_delay):
    """Source difference, its slope and the held P - N error at each falling edge of track.

    Edges after the time after count, each with P - N read hold_delay later.
    Returns the edges, inputs, slopes (V/s) and errors.
    """
    time = _finite_array(time, "time")
    instants = crossings(time, _finite_array(track, "track"), vdd / 2, rising=False)
    instants = instants[(instants > after) & (instants + hold_delay <= time[-1])]
    source = _finite_array(source, "source")
    inputs = np.interp(instants, time, source)
    slopes = (np.interp(instants + 0.5e-9, time, source)
              - np.interp(instants - 0.5e-9, time, source)) / 1e-9
    errors = np.interp(instants + hold_delay, time, _finite_array(held, "held")) - inputs
    return instants, inputs, slopes, errors


def sampled_error(time, track, source, held, vdd, after, hold_delay, least=8):
    """Sampled P - N error against the source, and its fit over level and slope.

    held - v = offset + gain v + cubic v^3 + (delay + curvature v^2) dv/dt,
    with v and dv/dt the source difference at each falling edge of track
    after the time after, and P - N read hold_delay later.
    """
    instants, inputs, slopes, errors = samples(time, track, source, held, vdd, after,
                                               hold_delay)
    if instants.size < least:
        raise MeasureError(f"{instants.size} complete samples, the fit needs {least}")

    # slopes in V/ns keep the columns of one size
    columns = np.column_stack([np.ones_like(inputs), inputs, inputs ** 3, slopes * 1e-9,
                               inputs ** 2 * slopes * 1e-9])
    norms = np.linalg.norm(columns, axis=0)
    if np.any(norms == 0):
        raise MeasureError("the samples do not spread over input level and slope")
    fit, _, rank, _ = np.linalg.lstsq(columns, errors, rcond=None)
    scaled = np.linalg.svd(columns / norms, compute_uv=False)
    if rank < columns.shape[1] or scaled[-1] < 1e-4 * scaled[0]:
        raise MeasureError("the samples do not spread over input level and slope")
    values = (fit[0], fit[1], fit[2], fit[3] * 1e-9, fit[4] * 1e-9)
    return SampledError(instants=instants, inputs=inputs, slopes=slopes, errors=errors,
                        terms={name: float(value) for name, value in zip(SAMPLED_TERMS, values)},
                        residual_v=float(np.sqrt(np.mean((errors - columns @ fit) ** 2))))


# ------------------------------------------------------------------------------
# Comparator trip points
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TripPoint:
    common_mode_v:  float
    below_v:        float       # largest input that N wins
    above_v:        float       # smallest input that P wins

    @property
    def offset_v(self):
        return (self.below_v + self.above_v) / 2


STEP_COLUMNS = ("common_mode", "input", "sets_low", "rsts_low", "outp_high")


def _bracket(steps, mine, label, largest_gap):
    """The inputs either side of one search's trip point, checked."""
    inputs = steps["input"][mine]
    flags = np.stack([steps[column][mine] for column in ("sets_low", "rsts_low", "outp_high")],
                     axis=1)
    p_wins = (flags == (1, 0, 1)).all(axis=1)
    n_wins = (flags == (0, 1, 0)).all(axis=1)
    unclear = ~(p_wins | n_wins)
    if unclear.any():
        raise MeasureError(f"{label}: no clear decision at {inputs[unclear][0] * 1e3:+.4f} mV")
    if not (p_wins.any() and n_wins.any()):
        raise MeasureError(f"{label}: every step decides the same way, so the trip point lies "
                           "outside the search range")
    below, above = inputs[n_wins].max(), inputs[p_wins].min()
    if below >= above:
        raise MeasureError(f"{label}: N wins at {below * 1e3:+.4f} mV and P at "
                           f"{above * 1e3:+.4f} mV, the decisions are not monotonic")
    if above - below > largest_gap:
        raise MeasureError(f"{label}: the search ends {(above - below) * 1e6:.1f} uV wide, "
                           f"more than {largest_gap * 1e6:.0f} uV")
    common = np.unique(steps["common_mode"][mine])
    if common.size != 1:
        raise MeasureError(f"{label}: the common mode changes within the search")
    return TripPoint(float(common[0]), float(below), float(above))


def trip_points(steps, largest_gap):
    """Trip point of the first (b8) and last (b0) decision from bisection steps.

    steps holds the columns bit, common_mode, input, sets_low, rsts_low and
    outp_high, a row for each search step. The latch output must agree with
    the StrongARM, exactly one side must fall, the decisions must be
    monotonic in the input, and the bracket must close to largest_gap.
    """
    for column in ("bit", *STEP_COLUMNS):
        if column not in steps:
            raise MeasureError(f"the search steps lack the column {column}")
    found = {}
    for bit, name in ((8, "first"), (0, "last")):
        mine = steps["bit"] == bit
        if not mine.any():
            raise MeasureError(f"no search steps for b{bit}")
        found[name] = _bracket(steps, mine, f"b{bit}", largest_gap)
    return found


@dataclasses.dataclass(frozen=True)
class TrimFigures:
    trips:          dict        # signed code: TripPoint
    range_up_v:     float       # trip point at +31 less that at code zero
    range_down_v:   float       # trip point at code zero less that at -31
    largest_step_v: float       # largest change between codes one apart
    monotonic:      bool        # trip point rises with every measured code


def trim_figures(steps, largest_gap, full_code=31):
    """Range, largest step and monotonicity of the offset trim from bisection steps.

    steps holds the columns code (signed, trim5 high for positive codes),
    common_mode, input, sets_low, rsts_low and outp_high. Codes zero and
    plus and minus full_code must be searched, and at least one pair of
    codes one apart. A step is taken between every such pair, across zero
    too, with its sign, so a step that falls counts by its size.
    """
    for column in ("code", *STEP_COLUMNS):
        if column not in steps:
            raise MeasureError(f"the search steps lack the column {column}")
    codes = steps["code"]
    if np.any(codes != np.round(codes)):
        raise MeasureError("a trim code is not a whole number")
    trips = {int(code): _bracket(steps, codes == code, f"code {int(code):+d}", largest_gap)
             for code in np.unique(codes)}
    for needed in (0, full_code, -full_code):
        if needed not in trips:
            raise MeasureError(f"no search steps for code {needed:+d}")
    if len({trip.common_mode_v for trip in trips.values()}) != 1:
        raise MeasureError("the common mode differs between codes")

    order = sorted(trips)
    offsets = np.array([trips[code].offset_v for code in order])
    steps_v = [trips[code + 1].offset_v - trips[code].offset_v
               for code in order if code + 1 in trips]
    if not steps_v:
        raise MeasureError("no two searched codes are one apart")
    return TrimFigures(trips=trips,
                       range_up_v=trips[full_code].offset_v - trips[0].offset_v,
                       range_down_v=trips[0].offset_v - trips[-full_code].offset_v,
                       largest_step_v=float(max(abs(step) for step in steps_v)),
                       monotonic=bool(np.all(np.diff(offsets) > 0)))


# ------------------------------------------------------------------------------
# Switch timing
# ------------------------------------------------------------------------------

def nonoverlap_ns(record, opening, closing, vdd):
    """Smallest time in ns from a fall of an opening signal to a rise of a closing one.

    Edges are crossings of vdd/2. A closing edge that arrives while an
    opening signal is still high is an overlap, and gives a negative gap
    that runs to the fall of that signal (or to the end of the record).
    """
    opening = _names(opening, "opening")
    closing = _names(closing, "closing")
    shared = sorted(set(opening) & set(closing))
    if shared:
        raise MeasureError(f"signals both opening and closing: {', '.join(shared)}")
    vdd = _positive(vdd, "vdd")
    time, *waves = _columns(record, ("time", *opening, *closing))
    open_waves, close_waves = waves[:len(opening)], waves[len(opening):]
    threshold = vdd / 2

    gaps = []
    for close_wave in close_waves:
        closes = crossings(time, close_wave, threshold, rising=True)
        for open_wave in open_waves:
            falls = crossings(time, open_wave, threshold, rising=False)
            rises = crossings(time, open_wave, threshold, rising=True)

            # state of the opening signal at each closing edge
            last_fall = _last_edge(falls, closes)
            last_rise = _last_edge(rises, closes)
            starts_high = open_wave[0] >= threshold
            high = (last_rise > last_fall) | ((last_rise == last_fall) & starts_high)

            # gap after the last fall
            low = ~high & np.isfinite(last_fall)
            gaps.extend(closes[low] - last_fall[low])

            # overlap up to the next fall
            next_fall = np.searchsorted(falls, closes, side="left")
            fall_end = np.append(falls, time[-1])[next_fall]
            gaps.extend(closes[high] - fall_end[high])

    if not gaps:
        raise MeasureError(f"no fall of {', '.join(opening)} is followed by a rise of "
                           f"{', '.join(closing)}")
    return float(min(gaps) * 1e9)


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

def code_error_lsb(first, steady):
    """Distance in LSB of a first code after wake-up from the steady code."""
    return abs(_finite_scalar(first, "first") - _finite_scalar(steady, "steady"))


def worst_abs(values):
    """The value of largest magnitude, sign kept. A tie goes to the first."""
    array = _finite_array(values, "values")
    if array.size == 0:
        raise MeasureError("no values to pick the worst from")
    return float(array[np.argmax(np.abs(array))])
