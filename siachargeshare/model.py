# ------------------------------------------------------------------------------
# model.py     charge-conservation model of the converter
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from siachargeshare import measure

BITS         = 9
ARRAY_BITS   = 8
NETS         = ("p", "n", *(f"a{bit}" for bit in range(ARRAY_BITS)),
                *(f"b{bit}" for bit in range(ARRAY_BITS)))
P, N         = 0, 1
BOLTZMANN    = 1.380649e-23
DESIGN_RATIO = 1.60
SAMPLE_RATE  = 60e6 / 12
FITTED_LOWEST = 4           # lowest bit whose switch capacitance is fitted

# polarity index of a connected bit: polp puts plate a on P, poln on N
POLP, POLN = 0, 1


class ModelError(Exception):
    """Parameters or inputs that the model can't honestly work from."""


def _plate_a(bit):
    return 2 + bit


def _plate_b(bit):
    return 2 + ARRAY_BITS + bit


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ModelError(f"{name} must be positive, got {number:g}")
    return number


def _array(values, name, shape):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.shape != shape:
        raise ModelError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    return array


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    """One converter at one corner and mismatch sample.

    capacitance[i][j] couples nets i and j of NETS; capacitance[i][i] is
    net i's capacitance to every fixed net (vss, vref, controls).
    precharge[k][s] and precharge_b[k][s] are the voltages of plates a and
    b with which bit k arrives at P and N under polarity s: the precharge
    voltages with the injection of the switches, the kick of the comparator
    and the leakage of the wait folded in. The
    injection depends on the voltage that the switches close onto, so
    plate a arrives precharge_slope times higher for each volt that the
    node it joins stands above the common mode.
    """
    capacitance:        np.ndarray
    precharge:          np.ndarray
    vref:               float
    sampled_common_mode: float
    offset_common_mode: tuple           # (first, last) decision, volts
    offset:             tuple           # (first, last) decision, volts at the comparator
    precharge_b:        np.ndarray = None   # plate b's, likewise; 0 V where not given
    precharge_slope:    float = 0.0     # V/V, see Conversion.connect
    comparator_noise_v: float = 0.0     # rms at the comparator, an estimate from .noise
    temperature_k:      float = 300.0
    sampling:           tuple = (0.0, 0.0, 0.0, 0.0, 0.0)  # see sampling_error

    def __post_init__(self):
        size = len(NETS)
        matrix = _array(self.capacitance, "capacitance", (size, size))
        if not np.allclose(matrix, matrix.T, rtol=1e-9, atol=1e-21):
            raise ModelError("the capacitance matrix is not symmetric")
        if np.any(matrix < 0):
            raise ModelError("the capacitance matrix holds a negative capacitance")
        for bit in range(ARRAY_BITS):
            if matrix[_plate_a(bit), _plate_b(bit)] <= 0:
                raise ModelError(f"bit {bit} has no capacitance between its plates")
        for side in (P, N):
            if matrix[side, side] <= 0:
                raise ModelError(f"net {NETS[side]} has no capacitance to ground")
        object.__setattr__(self, "capacitance", matrix)
        object.__setattr__(self, "precharge",
                           _array(self.precharge, "precharge", (ARRAY_BITS, 2)))
        object.__setattr__(self, "vref", _number(self.vref, "vref", positive=True))
        object.__setattr__(self, "sampled_common_mode",
                           _number(self.sampled_common_mode, "sampled_common_mode",
                                   positive=True))
        for name in ("offset_common_mode", "offset"):
            values = getattr(self, name)
            if len(values) != 2:
                raise ModelError(f"{name} needs the first and the last decision")
            object.__setattr__(self, name, tuple(_number(value, name) for value in values))
        if self.offset_common_mode[0] == self.offset_common_mode[1] \
                and self.offset[0] != self.offset[1]:
            raise ModelError("two offsets are given at one common mode")
        plate_b = np.zeros((ARRAY_BITS, 2)) if self.precharge_b is None else self.precharge_b
        object.__setattr__(self, "precharge_b",
                           _array(plate_b, "precharge_b", (ARRAY_BITS, 2)))
        object.__setattr__(self, "precharge_slope",
                           _number(self.precharge_slope, "precharge_slope"))
        noise = _number(self.comparator_noise_v, "comparator_noise_v")
        if noise < 0:
            raise ModelError("comparator_noise_v is negative")
        object.__setattr__(self, "comparator_noise_v", noise)
        object.__setattr__(self, "temperature_k",
                           _number(self.temperature_k, "temperature_k", positive=True))
        if len(self.sampling) != 5:
            raise ModelError("sampling needs five terms")
        object.__setattr__(self, "sampling",
                           tuple(_number(value, "sampling") for value in self.sampling))

    @property
    def lsb_v(self):
        """Nominal LSB at the input, from the design ratio."""
        return DESIGN_RATIO * self.vref / 2 ** BITS


def ideal_parameters(cs_units=640, unit_f=6.3e-15, vref=1.0, common_mode=0.6, offset_v=0.0):
    """Cs and a binary array of floating units, no parasitics, no noise."""
    matrix = np.zeros((len(NETS), len(NETS)))
    matrix[P, P] = matrix[N, N] = cs_units * unit_f
    for bit in range(ARRAY_BITS):
        a, b = _plate_a(bit), _plate_b(bit)
        matrix[a, b] = matrix[b, a] = 2 ** bit * unit_f
    return Parameters(capacitance=matrix,
                      precharge=np.full((ARRAY_BITS, 2), vref),
                      vref=vref,
                      sampled_common_mode=common_mode,
                      offset_common_mode=(common_mode, common_mode - 0.01),
                      offset=(offset_v, offset_v))


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def sampling_error(parameters, inputs, slopes):
    """Sampled P - N less the input: offset + gain v + cubic v^3 + (delay + curvature v^2) dv/dt.

    The terms are those that the bootstrap bench fits near Nyquist.
    """
    offset, gain, cubic, delay, curvature = parameters.sampling
    inputs = np.asarray(inputs, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    return offset + gain * inputs + cubic * inputs ** 3 + (delay + curvature * inputs ** 2) * slopes


def ktc_noise_v(parameters):
    """rms of the differential kT/C noise held on P and N."""
    total = parameters.capacitance.sum(axis=1)
    kt = BOLTZMANN * parameters.temperature_k
    return math.sqrt(kt / total[P] + kt / total[N])


# ------------------------------------------------------------------------------
# Charge sharing
# ------------------------------------------------------------------------------

class Conversion:
    """P and N through one conversion of many inputs at once.

    Unconnected plates are held at their precharge voltages (plate a at
    vref, plate b at 0 V). P and N each form one floating node with the
    plates connected to them, and its charge is conserved: connecting bit
    k adds the charge that its plate carries, then the two node voltages
    follow from the capacitance matrix.
    """

    def __init__(self, parameters, p_volts, n_volts):
        self.parameters = parameters
        matrix = parameters.capacitance
        self.ground = np.diag(matrix).copy()
        self.coupling = matrix - np.diag(self.ground)
        count = np.broadcast(np.asarray(p_volts), np.asarray(n_volts)).size
        size = len(NETS)

        self.volts = np.zeros((count, size))
        for bit in range(ARRAY_BITS):
            self.volts[:, _plate_a(bit)] = parameters.vref
        self.volts[:, P] = p_volts
        self.volts[:, N] = n_volts
        self.on_p = np.zeros((count, size), dtype=bool)
        self.on_n = np.zeros((count, size), dtype=bool)
        self.on_p[:, P] = True
        self.on_n[:, N] = True
        self.charge_p = self._charge(self.on_p)
        self.charge_n = self._charge(self.on_n)

    def _charge(self, members):
        """Charge of each input's node made of the nets in members."""
        own = self.volts * members
        inward = self.ground * own + own * self.coupling.sum(axis=1)
        outward = members * (self.volts @ self.coupling)
        return (inward - outward).sum(axis=1)

    def connect(self, bit, polarity):
        """Share bit k, plate a on N where polarity is POLN, else on P."""
        polarity = np.broadcast_to(np.asarray(polarity), (self.volts.shape[0],))
        to_n = polarity == POLN
        a, b = _plate_a(bit), _plate_b(bit)

        # each plate arrives with the charge it holds
        arriving = self.volts.copy()
        arriving[:, b] = self.parameters.precharge_b[bit][polarity.astype(int)]
        joined = np.where(to_n, self.volts[:, N], self.volts[:, P]) - self.common_mode
        arriving[:, a] = self.parameters.precharge[bit][polarity.astype(int)] \
            + self.parameters.precharge_slope * joined
        for plate in (a, b):
            members = np.zeros_like(self.on_p)
            members[:, plate] = True
            held, self.volts = self.volts, arriving
            charge = self._charge(members)
            self.volts = held
            joins_n = to_n if plate == a else ~to_n
            self.charge_n = self.charge_n + np.where(joins_n, charge, 0.0)
            self.charge_p = self.charge_p + np.where(joins_n, 0.0, charge)
            self.on_n[:, plate] = joins_n
            self.on_p[:, plate] = ~joins_n
        self.volts[:, a] = arriving[:, a]
        self.volts[:, b] = arriving[:, b]
        self._solve()

    def _solve(self):
        """Voltages of the P and N nodes from their charges."""
        on_p, on_n = self.on_p.astype(float), self.on_n.astype(float)
        held = 1.0 - on_p - on_n
        reach_p, reach_n = on_p @ self.coupling, on_n @ self.coupling
        self_p = on_p @ self.ground + (reach_p * (1.0 - on_p)).sum(axis=1)
        self_n = on_n @ self.ground + (reach_n * (1.0 - on_n)).sum(axis=1)
        mutual = (reach_p * on_n).sum(axis=1)
        drive_p = self.charge_p + (reach_p * held * self.volts).sum(axis=1)
        drive_n = self.charge_n + (reach_n * held * self.volts).sum(axis=1)
        determinant = self_p * self_n - mutual ** 2
        v_p = (drive_p * self_n + mutual * drive_n) / determinant
        v_n = (drive_n * self_p + mutual * drive_p) / determinant
        self.volts = np.where(self.on_p, v_p[:, None], self.volts)
        self.volts = np.where(self.on_n, v_n[:, None], self.volts)

    @property
    def difference(self):
        return self.volts[:, P] - self.volts[:, N]

    @property
    def common_mode(self):
        return (self.volts[:, P] + self.volts[:, N]) / 2


def comparator_offset(parameters, common_mode):
    """Offset at the comparator, straight between the first and last decision's, held beyond."""
    (first_cm, last_cm), (first, last) = parameters.offset_common_mode, parameters.offset
    common_mode = np.asarray(common_mode, dtype=float)
    if first_cm == last_cm:
        return np.full_like(common_mode, first)
    # held at the ends: the two common modes may lie a fraction of a mV apart
    low, high = sorted((first_cm, last_cm))
    common_mode = np.clip(common_mode, low, high)
    return first + (last - first) * (common_mode - first_cm) / (last_cm - first_cm)


def convert(parameters, inputs, slopes=0.0, rng=None, trace=False):
    """Codes of differential inputs (volts at the source).

    With rng, kT/C noise is added to the sampled difference and the
    comparator's noise to every decision. With trace, the P - N and
    common mode before each decision are returned as well.
    """
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    if not np.all(np.isfinite(inputs)):
        raise ModelError("an input is not finite")
    slopes = np.broadcast_to(np.asarray(slopes, dtype=float), inputs.shape)
    held = inputs + sampling_error(parameters, inputs, slopes)
    if rng is not None:
        held = held + rng.normal(0.0, ktc_noise_v(parameters), inputs.shape)
    common = parameters.sampled_common_mode
    conversion = Conversion(parameters, common + held / 2, common - held / 2)

    codes = np.zeros(inputs.shape, dtype=int)
    differences, commons = [], []
    for decision in range(BITS - 1, -1, -1):
        difference, common_mode = conversion.difference, conversion.common_mode
        differences.append(difference)
        commons.append(common_mode)
        seen = difference - comparator_offset(parameters, common_mode)
        if rng is not None and parameters.comparator_noise_v > 0:
            seen = seen + rng.normal(0.0, parameters.comparator_noise_v, inputs.shape)
        ones = seen > 0
        codes += ones.astype(int) << decision
        if decision > 0:
            conversion.connect(decision - 1, np.where(ones, POLN, POLP))
    if trace:
        return codes, np.array(differences), np.array(commons)
    return codes


def forced(parameters, path, p_volts, n_volts):
    """P - N and common mode before each decision along a code's path.

    The array bench's forced sequences, in the model: the bits connect
    with the polarities of the path whatever the comparator would decide.
    """
    conversion = Conversion(parameters, np.atleast_1d(p_volts), np.atleast_1d(n_volts))
    differences, commons = [conversion.difference], [conversion.common_mode]
    for bit, polarity in zip(range(ARRAY_BITS - 1, -1, -1), path_polarities(path)):
        conversion.connect(bit, polarity)
        differences.append(conversion.difference)
        commons.append(conversion.common_mode)
    return np.array(differences), np.array(commons)


# ------------------------------------------------------------------------------
# Parameters from the block simulations
# ------------------------------------------------------------------------------

def path_polarities(path):
    """Polarity of bits 7 to 0 along a code's path: a 1 above bit k gives POLN."""
    path = int(path)
    return [POLN if (path >> (bit + 1)) & 1 else POLP for bit in range(ARRAY_BITS - 1, -1, -1)]


def _forced_run(run):
    """Path, P - N and common mode of one forced run, before each decision it reaches.

    A run reaches the MSB decision and one more decision for each bit that
    it shares, from bit 7 down.
    """
    if not isinstance(run, dict):
        raise ModelError("a forced run must be a mapping")
    try:
        path = int(run["path"])
    except (KeyError, TypeError, ValueError):
        raise ModelError("a forced run needs its code path") from None
    if not 0 <= path < 2 ** BITS:
        raise ModelError(f"code path {path} is outside 0 to {2 ** BITS - 1}")
    try:
        length = len(run["residue"])
    except (KeyError, TypeError):
        raise ModelError(f"the forced run of path {path} has no residues") from None
    if not 2 <= length <= BITS:
        raise ModelError(f"the forced run of path {path} has {length} residues, "
                         f"not 2 to {BITS}")
    residue = _array(run["residue"], "weights residue", (length,))
    common = _array(run.get("common_mode"), "weights common_mode", (length,))
    return path, residue, common


def _shared(residue):
    """Bits 7 down that a run shares, with their step numbers."""
    return list(enumerate(range(ARRAY_BITS - 1, ARRAY_BITS - len(residue), -1)))


def _precharge_by_path(capacitance, vref, runs, slope):
    """Each path's plate voltages of every bit it shares, at a given slope.

    Starting from the measured first decision, bit k's two plate voltages
    are those with which the model reproduces the next measured P - N and
    common mode. Each comes with the change in P - N for a volt on plate a
    and on plate b, and the runs of one path are averaged.
    """
    found = {}
    for run in runs:
        path, residue, common = _forced_run(run)
        polarities = path_polarities(path)
        start = Parameters(capacitance=capacitance,
                           precharge=np.full((ARRAY_BITS, 2), vref), precharge_slope=slope,
                           vref=vref, sampled_common_mode=common[0],
                           offset_common_mode=(common[0], common[0]), offset=(0.0, 0.0))
        plate_a = np.full((ARRAY_BITS, 2), vref)
        plate_b = np.zeros((ARRAY_BITS, 2))
        for step, bit in _shared(residue):
            # both figures after sharing are straight in the two plate voltages
            figures = []
            for guess_a, guess_b in ((0.0, 0.0), (vref, 0.0), (0.0, vref)):
                plate_a[bit], plate_b[bit] = guess_a, guess_b
                trial = dataclasses.replace(start, precharge=plate_a.copy(),
                                            precharge_b=plate_b.copy())
                conversion = Conversion(trial, common[0] + residue[0] / 2,
                                        common[0] - residue[0] / 2)
                for earlier in range(ARRAY_BITS - 1, bit - 1, -1):
                    conversion.connect(earlier, polarities[ARRAY_BITS - 1 - earlier])
                figures.append([conversion.difference[0], conversion.common_mode[0]])
            base = np.array(figures[0])
            gains = np.column_stack([np.array(figures[1]) - base,
                                     np.array(figures[2]) - base]) / vref
            target = np.array([residue[step + 1], common[step + 1]]) - base
            if np.abs(gains[1]).max() < 1e-9:
                # plates with nothing to ground leave the common mode alone
                if gains[0, 0] == 0:
                    raise ModelError(f"bit {bit} does not move P - N in the model")
                plate_a[bit], plate_b[bit] = target[0] / gains[0, 0], 0.0
            elif abs(np.linalg.det(gains)) < 1e-12:
                raise ModelError(f"bit {bit}'s plates do not move P and N apart in the model")
            else:
                plate_a[bit], plate_b[bit] = np.linalg.solve(gains, target)
            found.setdefault((bit, polarities[step]), {}).setdefault(path, []).append(
                (plate_a[bit][0], plate_b[bit][0], *gains[0]))
    return {key: {path: np.mean(values, axis=0) for path, values in paths.items()}
            for key, paths in found.items()}


def fit_precharge(capacitance, vref, runs):
    """Each bit's effective precharge voltage for each polarity, and its slope.

    Where two paths share one bit with one polarity at different voltages
    of P and N (bit 7 closing onto N at full scale and at mid-scale, and
    onto P at both), the slope is the one that brings the paths' steps in
    P - N closest together. The runs of one polarity are then averaged. A
    polarity that no run carries is given the other's voltage, since each
    unit cell is its own mirror image with P and N exchanged.
    """
    def spreads(slope):
        # plate b's spread counts at its share of the step in P - N, so that
        # the slope joins the weights and leaves the small common-mode part
        found = _precharge_by_path(capacitance, vref, runs, slope)
        gaps = []
        for values in found.values():
            if len(values) > 1:
                high, low = values[max(values)], values[min(values)]
                ratio = (high[3] + low[3]) / (high[2] + low[2])
                gaps.append(high[0] - low[0] + ratio * (high[1] - low[1]))
        return gaps, found

    at_zero, _ = spreads(0.0)
    if at_zero:
        trial = 0.1
        at_trial, _ = spreads(trial)
        change = (np.array(at_trial) - np.array(at_zero)) / trial
        if not np.any(change):
            raise ModelError("the precharge slope does not move the precharge voltages")
        slope = float(-np.dot(change, at_zero) / np.dot(change, change))
    else:
        slope = 0.0
    _, found = spreads(slope)

    plates = np.full((2, ARRAY_BITS, 2), np.nan)
    for (bit, polarity), values in found.items():
        plates[:, bit, polarity] = np.mean(list(values.values()), axis=0)[:2]
    mirrored = []
    for bit in range(ARRAY_BITS):
        for side in (POLP, POLN):
            if np.isnan(plates[0, bit, side]):
                if np.isnan(plates[0, bit, 1 - side]):
                    raise ModelError(f"no forced run shares bit {bit}")
                plates[:, bit, side] = plates[:, bit, 1 - side]
                mirrored.append(f"bit {bit} {'polp' if side == POLP else 'poln'}")
    return plates[0], plates[1], slope, mirrored


def _pairs(runs):
    """Paths run twice, each pair sorted by its sampled P - N.

    A path run once serves the precharge fit alone.
    """
    groups = {}
    for run in runs:
        path, residue, common = _forced_run(run)
        groups.setdefault(path, []).append((residue, common))
    pairs = {}
    for path, members in groups.items():
        if len(members) > 2:
            raise ModelError(f"path {path} has {len(members)} forced runs, not one or a pair")
        if len(members) == 1:
            continue
        low, high = sorted(members, key=lambda member: member[0][0])
        if low[0].size != high[0].size:
            raise ModelError(f"the two runs of path {path} reach {low[0].size} and "
                             f"{high[0].size} decisions")
        if high[0][0] - low[0][0] <= 0:
            raise ModelError(f"the two runs of path {path} sample one P - N")
        pairs[path] = (low, high)
    if not pairs:
        raise ModelError("no path has a forced pair")
    return pairs


def _with_devices(capacitance, devices):
    """The matrix with each bit's switch capacitance added to both its plates."""
    matrix = np.array(capacitance, dtype=float)
    for bit, extra in enumerate(devices):
        matrix[_plate_a(bit), _plate_a(bit)] += extra
        matrix[_plate_b(bit), _plate_b(bit)] += extra
    if np.any(np.diag(matrix) < 0):
        raise ModelError("device capacitance leaves a net with less than none to ground")
    return matrix


def _attenuation(capacitance, vref, path, common, bits, slope=0.0):
    """d(P - N)/d(sampled P - N) once the first bits of the path are shared."""
    trial = Parameters(capacitance=capacitance, precharge=np.full((ARRAY_BITS, 2), vref),
                       precharge_slope=slope, vref=vref, sampled_common_mode=common,
                       offset_common_mode=(common, common), offset=(0.0, 0.0))
    step = 1e-3
    conversion = Conversion(trial, common + np.array([-step, step]) / 2,
                            common - np.array([-step, step]) / 2)
    for bit, polarity in list(zip(range(ARRAY_BITS - 1, -1, -1), path_polarities(path)))[:bits]:
        conversion.connect(bit, polarity)
    low, high = conversion.difference
    return (high - low) / (2 * step)


def fit_device_capacitance(capacitance, vref, runs, slope=0.0, iterations=50):
    """Capacitance that each bit's switches add once it is shared, from the forced pairs.

    The netlist holds the drawn capacitors and wires only. The channels and
    junctions of a bit's closed switches add to its plates, and with them
    to P and N. Bit by bit, from bit 7 down, the amount is found at which
    the model's attenuation from the sampled P - N to the next decision
    matches the pairs', taken over every pair that reaches that decision.
    The residual of each bit is the largest misfit over those pairs.
    """
    cases = []
    for path, (low, high) in _pairs(runs).items():
        span = high[0][0] - low[0][0]
        cases.append((path, (low[1][0] + high[1][0]) / 2, (high[0][1:] - low[0][1:]) / span))

    def reaching(step):
        return [case for case in cases if case[2].size > step]

    devices = np.zeros(ARRAY_BITS)
    for step, bit in enumerate(range(ARRAY_BITS - 1, FITTED_LOWEST - 1, -1)):
        own = capacitance[_plate_a(bit), _plate_b(bit)]
        grounded = min(capacitance[_plate_a(bit), _plate_a(bit)],
                       capacitance[_plate_b(bit), _plate_b(bit)])
        found = reaching(step)
        if not found:
            raise ModelError(f"no forced pair reaches the decision after bit {bit}")
        measured = np.mean([slopes[step] for _, _, slopes in found])

        def error(extra):
            devices[bit] = extra
            matrix = _with_devices(capacitance, devices)
            return np.mean([_attenuation(matrix, vref, path, common, step + 1, slope)
                            for path, common, _ in found]) - measured

        # more capacitance on the shared plates attenuates more
        low, high = -0.999 * grounded, 0.5 * own
        if error(low) < -1e-9 or error(high) > 1e-9:
            raise ModelError(f"no switch capacitance of bit {bit} between the netlist's "
                             "plate capacitance and half the bit matches the measured "
                             "attenuation")
        for _ in range(iterations):
            middle = (low + high) / 2
            if error(middle) > 0:
                low = middle
            else:
                high = middle
        devices[bit] = (low + high) / 2

    # the smaller bits move the attenuation less than the comparator's kick
    # moves the pairs, so they take the lowest fitted bit's share a unit
    lowest = FITTED_LOWEST
    for bit in range(lowest):
        devices[bit] = devices[lowest] * 2.0 ** (bit - lowest)

    matrix = _with_devices(capacitance, devices)
    residual = np.full(ARRAY_BITS, np.nan)
    for step, bit in enumerate(range(ARRAY_BITS - 1, -1, -1)):
        misfits = [abs(_attenuation(matrix, vref, path, common, step + 1, slope) - slopes[step])
                   for path, common, slopes in reaching(step)]
        if misfits:
            residual[bit] = max(misfits)
    return matrix, devices, residual


# ------------------------------------------------------------------------------
# Weights and residuals of the fitted model
# ------------------------------------------------------------------------------

def bit_weights(parameters):
    """Weight of each bit in each polarity, in LSB at the sampled input.

    Bit k is shared alone from balanced P and N, and its step in P - N is
    referred to the sampled input through the attenuation that it leaves.
    """
    common = parameters.sampled_common_mode
    held = np.array([-1e-3, 0.0, 1e-3])
    weights = np.zeros((ARRAY_BITS, 2))
    for bit in range(ARRAY_BITS):
        for side in (POLP, POLN):
            conversion = Conversion(parameters, common + held / 2, common - held / 2)
            conversion.connect(bit, side)
            low, middle, high = conversion.difference
            gain = (high - low) / (held[2] - held[0])
            weights[bit, side] = (1 if side == POLP else -1) * middle / gain / parameters.lsb_v
    return weights


def weight_residuals(parameters, runs):
    """How far the fitted model misses each forced run, bit by bit, in LSB.

    Each run is replayed from its sampled P - N along its path. Its misfit
    before each decision is referred to the sampled input, and bit k's
    residual is the change that sharing it makes. Returns the largest
    residual of each bit and polarity (NaN where no run shares it) and the
    number of runs behind each.
    """
    largest = np.full((ARRAY_BITS, 2), np.nan)
    count = np.zeros((ARRAY_BITS, 2), dtype=int)
    delta = 1e-3
    for run in runs:
        path, residue, common = _forced_run(run)
        held = residue[0] + np.array([-delta, 0.0, delta])
        differences, _ = forced(parameters, path, common[0] + held / 2, common[0] - held / 2)
        gains = (differences[:, 2] - differences[:, 0]) / (2 * delta)
        referred = (differences[:residue.size, 1] - residue) / gains[:residue.size]
        polarities = path_polarities(path)
        for step_number, bit in _shared(residue):
            side = polarities[step_number]
            change = abs(referred[step_number + 1] - referred[step_number]) / parameters.lsb_v
            largest[bit, side] = np.fmax(largest[bit, side], change)
            count[bit, side] += 1
    return largest, count


def parameters_from_blocks(blocks):
    """Parameters from the block simulations of one corner and sample."""
    if not isinstance(blocks, dict):
        raise ModelError("block results must be a mapping")

    def section(name):
        if name not in blocks:
            raise ModelError(f"block results lack '{name}'")
        return blocks[name]

    vref = _number(section("vref"), "vref", positive=True)
    capacitance = section("capacitance")
    if not isinstance(capacitance, dict) or list(capacitance.get("nets", [])) != list(NETS):
        raise ModelError("capacitance must list the nets " + " ".join(NETS))
    matrix = _array(capacitance.get("matrix"), "capacitance matrix", (len(NETS), len(NETS)))
    runs = section("weights")
    if not isinstance(runs, list) or not runs:
        raise ModelError("weights holds no forced runs")

    # The mid-scale pairs give the attenuation, and the slope then joins the
    # runs near full scale to them. Bit 7's charge bends with the input, so
    # the slope's own share of the attenuation is left unfitted.
    matrix, devices, residual = fit_device_capacitance(matrix, vref, runs)
    precharge, precharge_b, slope, mirrored = fit_precharge(matrix, vref, runs)
    sampled = np.mean([_forced_run(run)[2][0] for run in runs])

    offset = section("offset")
    try:
        decisions = [offset["first"], offset["last"]]
        common_modes = tuple(decision["common_mode_v"] for decision in decisions)
        offsets = tuple(decision["offset_v"] for decision in decisions)
    except (KeyError, TypeError):
        raise ModelError("offset needs first and last, each with common_mode_v and offset_v") \
            from None
    noise = section("noise")
    if not isinstance(noise, dict) or "comparator_rms_v" not in noise:
        raise ModelError("noise lacks comparator_rms_v")
    sampling = section("sampling")
    try:
        terms = tuple(sampling[name] for name in ("offset_v", "gain", "cubic_per_v2", "delay_s",
                                                  "delay_curvature_s_per_v2"))
    except (KeyError, TypeError):
        raise ModelError("sampling lacks one of its five fitted terms") from None

    parameters = Parameters(capacitance=matrix, precharge=precharge, precharge_b=precharge_b,
                            precharge_slope=slope,
                            vref=vref,
                            sampled_common_mode=sampled, offset_common_mode=common_modes,
                            offset=offsets, comparator_noise_v=noise["comparator_rms_v"],
                            temperature_k=_number(section("temp_c"), "temp_c") + 273.15,
                            sampling=terms)
    residuals, counts = weight_residuals(parameters, runs)
    fit = {"switch_capacitance_f": [float(value) for value in devices],
           "fitted_lowest": FITTED_LOWEST,
           "attenuation_residual": [float(value) for value in residual],
           "mirrored": mirrored,
           "weight_lsb": bit_weights(parameters).tolist(),
           "weight_residual_lsb": residuals.tolist(),
           "runs": counts.tolist()}
    return parameters, fit


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Transfer:
    thresholds_v:   np.ndarray      # input at which code k - 1 turns into k, k = 1 .. 511
    lsb_v:          float
    dnl_lsb:        np.ndarray      # codes 1 .. 510
    inl_lsb:        np.ndarray      # codes 1 .. 511, from the endpoint line
    missing_codes:  int


def transfer(parameters, points_per_lsb=64, span_lsb=260):
    """Static transfer from a fine noiseless ramp.

    Each threshold is the first ramp point that reaches its code, so it is
    known to 1/points_per_lsb. DNL and INL are taken against the endpoint
    line through the first and last threshold.
    """
    if points_per_lsb < 4:
        raise ModelError("a ramp needs at least 4 points an LSB")
    lsb = parameters.lsb_v
    top = 2 ** BITS

    # an offset or a gain error can move the ends past the first span
    while True:
        ramp = np.arange(-span_lsb * points_per_lsb, span_lsb * points_per_lsb + 1) \
            * lsb / points_per_lsb
        codes = convert(parameters, ramp)
        if codes[0] == 0 and codes[-1] == top - 1:
            break
        if span_lsb >= 4 * top:
            raise ModelError(f"a ramp over twice full scale reaches codes {codes[0]} to "
                             f"{codes[-1]}, not 0 to {top - 1}")
        span_lsb *= 2
    reached = np.maximum.accumulate(codes)
    thresholds = np.array([ramp[np.argmax(reached >= code)] for code in range(1, top)])
    widths = np.diff(thresholds)
    step = (thresholds[-1] - thresholds[0]) / (top - 2)
    dnl = widths / step - 1
    inl = (thresholds - (thresholds[0] + step * np.arange(top - 1))) / step
    present = np.bincount(codes, minlength=top)
    return Transfer(thresholds_v=thresholds, lsb_v=float(step), dnl_lsb=dnl, inl_lsb=inl,
                    missing_codes=int(np.count_nonzero(present[1:-1] == 0)))


def sine_codes(parameters, points=4096, f_target=2.4e6, level_dbfs=-1.0, seed=1):
    """Codes of a coherent sine sampled at 5 MS/s, with sampling error and noise."""
    signal_bin, frequency = measure.coherent_bin(points, SAMPLE_RATE, f_target)
    amplitude = DESIGN_RATIO * parameters.vref / 2 * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * frequency * np.arange(points) / SAMPLE_RATE
    inputs = amplitude * np.sin(phase)
    slopes = amplitude * 2 * np.pi * frequency * np.cos(phase)
    rng = np.random.default_rng(seed)
    return convert(parameters, inputs, slopes, rng=rng), signal_bin
