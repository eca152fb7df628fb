# ------------------------------------------------------------------------------
# post.py     figures of the converter benches from their waveforms
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

from siachargeshare import measure

SINE_POINTS = 32
SINE_BIN    = 15
GATE_NETS   = ("v(xadc.xcore.xbsp.gate)", "v(xadc.xcore.xbsn.gate)")
POLARITY    = tuple(f"v(xadc.xcore.pol{side}{bit}_t)" for side in "pn" for bit in range(8))
PRECHARGE   = tuple(f"v(xadc.xcore.pre{bit}_t)" for bit in range(8))
PRECHARGE_B = tuple(f"v(xadc.xcore.pre{bit}_c)" for bit in range(8))
DESIGN_RATIO = 1.60
HOLD_SETTLE  = 5e-9         # after the sampling instant, before bit 7 connects
ARRAY_END_PATHS = (1, 511)  # paths of the first and last threshold


def _environment(name):
    value = os.environ.get(name)
    if value is None:
        raise measure.MeasureError(f"{name} is not set; run this from a signoff bench")
    return value


def _record(bench):
    folder = pathlib.Path(_environment("SIGNOFF_DIR"))
    return measure.read_wrdata(folder / f"{bench}.txt")


def _vdd():
    return float(_environment("SIGNOFF_VDD"))


def _sampling_instants(record, vdd):
    """Falling edges of the P-side sampling switch gate through vdd/2."""
    time = record["time"]
    gate = record[GATE_NETS[0]]
    level = vdd / 2
    falls = np.flatnonzero((gate[:-1] >= level) & (gate[1:] < level))
    if falls.size == 0:
        raise measure.MeasureError("the sampling switch never opens")
    fraction = (gate[falls] - level) / (gate[falls] - gate[falls + 1])
    return time[falls] + fraction * (time[falls + 1] - time[falls])


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sine():
    vdd = _vdd()
    record = _record("sine")
    _, codes = measure.extract_codes(record, vdd)
    if codes.size < SINE_POINTS:
        raise measure.MeasureError(f"{codes.size} conversions, the record needs {SINE_POINTS}")
    codes = codes[:SINE_POINTS]
    _print("sndr_db", measure.sndr_db(codes, SINE_BIN))
    _print("code_min", codes.min())
    _print("code_max", codes.max())

    # gaps at the switch gates, both precharge switches of each bit, the
    # PMOS gate taken inverted; a bit's precharge is judged against its own
    # polarity switches, which close while lower bits still precharge
    record = dict(record)
    pmos_on = tuple(f"not {name}" for name in PRECHARGE_B)
    for name, on in zip(PRECHARGE_B, pmos_on):
        record[on] = vdd - record[name]
    _print("gap_open_to_precharge_ns",
           measure.nonoverlap_ns(record, POLARITY, (*PRECHARGE, *pmos_on, *GATE_NETS), vdd))
    _print("gap_precharge_to_close_ns",
           min(measure.nonoverlap_ns(record, (PRECHARGE[bit], pmos_on[bit]),
                                     (POLARITY[bit], POLARITY[8 + bit]), vdd) for bit in range(8)))


def dc8_codes(record, vdd, conversions=8):
    """The inputs, each settled before its sampling instant, and their codes."""
    strobes, codes = measure.extract_codes(record, vdd)
    instants = _sampling_instants(record, vdd)

    # each strobe carries the word sampled in the frame before it
    inputs = []
    for strobe in strobes:
        earlier = instants[instants < strobe]
        if earlier.size == 0:
            raise measure.MeasureError(f"no sampling instant before the word at {strobe:.6g} s")
        settled = earlier[-1] - 1e-9
        inputs.append(np.interp(settled, record["time"], record["v(inp)"] - record["v(inn)"]))
    if len(inputs) != conversions:
        raise measure.MeasureError(f"{len(inputs)} conversions, the bench makes {conversions}")
    return np.array(inputs), codes


def dc8():
    vdd = _vdd()
    vref = float(_environment("SIGNOFF_VREF"))
    inputs, codes = dc8_codes(_record("dc8"), vdd)

    fit = measure.endpoint_fit(inputs, codes, vref)
    for volts, code, deviation in zip(sorted(inputs), codes[np.argsort(inputs)],
                                      fit.deviations_lsb):
        print(f"point {volts:+.4f} V code {code:3d} deviation {deviation:+.3f} LSB")
    _print("endpoint_error_lsb", fit.endpoint_error_lsb)
    _print("full_scale_error_pct", fit.full_scale_error_pct)
    _print("full_scale_ratio", fit.full_scale_ratio)


def overrange():
    """Codes of 110 % of full scale in each sign, then mid-scale."""
    inputs, codes = dc8_codes(_record("overrange"), _vdd(), conversions=3)
    for volts, code in zip(inputs, codes):
        print(f"input {volts:+.4f} V code {code:3d}")
    expected = (511, 0, None)
    wrong = [code for code, want in zip(codes, expected) if want is not None and code != want]
    _print("overrange_code_errors", len(wrong))
    _print("code_positive", codes[0])
    _print("code_negative", codes[1])


def wakeup():
    vdd = _vdd()
    lsb = DESIGN_RATIO * float(_environment("SIGNOFF_VREF")) / 512
    record = _record("wakeup")
    strobes, codes = measure.extract_codes(record, vdd)
    instants = _sampling_instants(record, vdd)
    held = np.interp(instants + HOLD_SETTLE, record["time"],
                     record["v(xadc.xcore.p)"] - record["v(xadc.xcore.n)"])
    time, enable = record["time"], record["v(en)"]
    rises = np.flatnonzero((enable[:-1] < vdd / 2) & (enable[1:] >= vdd / 2))
    falls = np.flatnonzero((enable[:-1] >= vdd / 2) & (enable[1:] < vdd / 2))
    if rises.size != 2:
        raise measure.MeasureError(f"en rises {rises.size} times, the bench makes 2")

    errors, held_errors = [], []
    for number, start in enumerate(time[rises]):
        later = time[falls][time[falls] > start]
        end = later[0] if later.size else time[-1]
        words = codes[(strobes > start) & (strobes < end)]
        samples = held[(instants > start) & (instants < end)]
        if words.size < 3:
            raise measure.MeasureError(f"wake-up {number + 1} gives {words.size} words, "
                                       "the bench needs 3")
        if samples.size < words.size:
            raise measure.MeasureError(f"wake-up {number + 1} samples {samples.size} times "
                                       f"for {words.size} words")

        # the steady word and sample are the last ones whole before en falls
        steady_sample = samples[words.size - 1]
        print(f"wake-up {number + 1}: first {words[0]}, then {' '.join(map(str, words[1:]))}; "
              f"held P-N {samples[0] * 1e3:.3f} mV first, {steady_sample * 1e3:.3f} mV steady")
        errors.append(measure.code_error_lsb(words[0], words[-1]))
        held_errors.append((samples[0] - steady_sample) / lsb)
    _print("first_code_error_lsb", max(errors))
    _print("first_held_error_lsb", measure.worst_abs(held_errors))


def cm_recovery():
    vdd = _vdd()
    _, codes = measure.extract_codes(_record("cm_recovery"), vdd)
    if codes.size != 3:
        raise measure.MeasureError(f"{codes.size} conversions, the bench makes 3")
    print(f"codes: {codes[0]} at 0.30 V common mode, then {codes[1]} and {codes[2]} at 0.60 V")
    _print("recovery_error_lsb", measure.code_error_lsb(codes[1], codes[2]))


def array():
    """Full scale from the end thresholds, and with the carry runs the weights and carry DNL."""
    vref = float(_environment("SIGNOFF_VREF"))
    runs = measure.read_table(pathlib.Path(_environment("SIGNOFF_DIR")) / "array.txt")
    carries = bool(np.any(~np.isin(runs["path"], ARRAY_END_PATHS)))
    figures = measure.array_figures(runs, vref, carries=carries)
    if carries:
        for bit, weight in zip(range(7, -1, -1), figures.weights_lsb):
            _print(f"weight_b{bit}_lsb", weight)
            _print(f"weight_b{bit}_error_lsb", weight - 2 ** bit)
        for code, dnl in figures.carry_dnl_lsb.items():
            _print(f"dnl_code{code}_lsb", dnl)
        _print("dnl_carry_worst_lsb", figures.carry_dnl_worst_lsb)
    else:
        print("end thresholds only; the weights and carries are run by make array-carry")
    _print("full_scale_ratio", figures.full_scale_ratio)
    _print("full_scale_error_pct", figures.full_scale_error_pct)


def offset():
    """Trip point of the first (b8) and last (b0) decision from the bisection steps."""
    steps = measure.read_table(pathlib.Path(_environment("SIGNOFF_DIR")) / "offset.txt")
    offsets = []
    for name, point in measure.trip_points(steps, largest_gap=50e-6).items():
        bit = 8 if name == "first" else 0
        offsets.append(point.offset_v * 1e3)
        print(f"b{bit} at {point.common_mode_v:.3f} V common mode: trip between "
              f"{point.below_v * 1e3:+.4f} and {point.above_v * 1e3:+.4f} mV")
        _print(f"offset_{name}_mv", offsets[-1])
    _print("offset_mv", measure.worst_abs(offsets))


def trim():
    """Offset against the trim code, and the open zero switch."""
    steps = measure.read_table(pathlib.Path(_environment("SIGNOFF_DIR")) / "trim.txt")
    figures = measure.trim_figures(steps, largest_gap=50e-6)
    for code, point in sorted(figures.trips.items()):
        print(f"code {code:+3d}: trip between {point.below_v * 1e3:+.4f} and "
              f"{point.above_v * 1e3:+.4f} mV")
    _print("trim_range_up_mv", figures.range_up_v * 1e3)
    _print("trim_range_down_mv", figures.range_down_v * 1e3)
    _print("trim_range_mv", min(figures.range_up_v, figures.range_down_v) * 1e3)
    _print("trim_step_max_mv", figures.largest_step_v * 1e3)
    _print("trim_monotonic", int(figures.monotonic))


def bootstrap():
    """Device voltages of the switch pair, and its sampled P/N error against the input."""
    vdd = _vdd()
    record = _record("bootstrap")
    time = record["time"]
    wiring = {"xbsp": {"vin": "inp", "vout": "p"}, "xbsn": {"vin": "inn", "vout": "n"}}
    shared = {"track": "track", "vdd": "vddb", "vss": "vss"}
    frame = 12 / 60e6           # the first frame starts from the operating point, not fitted
    hold_delay = 0.5 / 60e6     # the first decision, half a clock after the sampling instant

    # MOS devices of the cell as simulated
    path = pathlib.Path(_environment("SIGNOFF_DIR")) / "cells.spice"
    try:
        lines = path.read_text().lower().replace("\n+", " ").splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    heads = [number for number, line in enumerate(lines)
             if line.split()[:2] == [".subckt", "bootstrap"]]
    if len(heads) != 1:
        raise measure.MeasureError(f"{path} holds {len(heads)} subcircuits bootstrap, not one")
    ports = lines[heads[0]].split()[2:]
    if sorted(ports) != sorted([*wiring["xbsp"], *shared]):
        raise measure.MeasureError(f"bootstrap has ports {' '.join(ports)}, "
                                   "not those that the bench wires")
    devices = []
    for line in lines[heads[0] + 1:]:
        fields = [field for field in line.split() if "=" not in field]
        if fields[:1] == [".ends"]:
            break
        if not fields or fields[0][0] in "*." or fields[-1] in ("cap_cmim", "cparasitic"):
            continue
        if len(fields) != 6 or fields[-1] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise measure.MeasureError(f"no voltage rating is known for '{line.strip()}'")
        devices.append((fields[0], fields[1:5], fields[-1] == "sg13_lv_pmos"))
    else:
        raise measure.MeasureError(f"{path}: subcircuit bootstrap has no .ends")

    def volts(net):
        if f"v({net})" not in record:
            raise measure.MeasureError(f"the record has no column v({net})")
        return record[f"v({net})"]

    # largest device voltages, most forward-biased junction
    worst = {}
    for instance, nets in wiring.items():
        nets = {**nets, **shared}
        for name, terminals, pmos in devices:
            drain, gate, source, bulk = (volts(nets.get(node, f"{instance}.{node}"))
                                         for node in terminals)
            if pmos:
                junction = np.minimum.reduce([bulk - drain, bulk - source, bulk - volts("vss")])
            else:
                junction = np.minimum(drain - bulk, source - bulk)
            for figure, values in (("vgs_max_v", abs(gate - source)),
                                   ("vgd_max_v", abs(gate - drain)),
                                   ("vds_max_v", abs(drain - source)),
                                   ("junction_min_v", -junction)):
                index = int(np.argmax(values))
                if figure not in worst or values[index] > worst[figure][0]:
                    worst[figure] = (values[index], f"{instance}.{name}", time[index])
    for figure, (value, device, instant) in worst.items():
        value = -value if figure == "junction_min_v" else value
        print(f"{figure}: {device} at {instant * 1e9:.2f} ns")
        _print(figure, value)

    # sampled P/N error against the source at each falling edge of track; the
    # converter model fits its terms from a longer run of its own
    instants, inputs, slopes, errors = measure.samples(
        time, volts("track"), volts("sinp") - volts("sinn"), volts("p") - volts("n"), vdd,
        frame, hold_delay)
    if instants.size == 0:
        raise measure.MeasureError("no complete sample after the first frame")
    for instant, value, slope, error in zip(instants, inputs, slopes, errors):
        print(f"sample at {instant * 1e9:8.2f} ns: input {value:+.5f} V, "
              f"{slope * 1e-6:+7.3f} V/us, error {error * 1e3:+.4f} mV")
    _print("sample_error_max_mv", np.max(np.abs(errors)) * 1e3)


BENCHES = {"sine": sine, "dc8": dc8, "overrange": overrange, "wakeup": wakeup,
           "cm_recovery": cm_recovery, "array": array, "offset": offset, "trim": trim,
           "bootstrap": bootstrap}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m siachargeshare.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except (measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
