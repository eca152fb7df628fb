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
PRECHARGE   = "v(xadc.xcore.pre_t)"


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

    # gaps at the switch gates
    _print("gap_open_to_precharge_ns",
           measure.nonoverlap_ns(record, POLARITY, (PRECHARGE, *GATE_NETS), vdd))
    _print("gap_precharge_to_close_ns",
           measure.nonoverlap_ns(record, (PRECHARGE,), POLARITY, vdd))


def dc8():
    vdd = _vdd()
    vref = float(_environment("SIGNOFF_VREF"))
    record = _record("dc8")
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
    if len(inputs) != 8:
        raise measure.MeasureError(f"{len(inputs)} conversions, the bench makes 8")

    fit = measure.endpoint_fit(inputs, codes, vref)
    for volts, code, deviation in zip(sorted(inputs), codes[np.argsort(inputs)],
                                      fit.deviations_lsb):
        print(f"point {volts:+.4f} V code {code:3d} deviation {deviation:+.3f} LSB")
    _print("endpoint_error_lsb", fit.endpoint_error_lsb)
    _print("full_scale_error_pct", fit.full_scale_error_pct)
    _print("full_scale_ratio", fit.full_scale_ratio)


def wakeup():
    vdd = _vdd()
    record = _record("wakeup")
    strobes, codes = measure.extract_codes(record, vdd)
    time, enable = record["time"], record["v(en)"]
    rises = np.flatnonzero((enable[:-1] < vdd / 2) & (enable[1:] >= vdd / 2))
    falls = np.flatnonzero((enable[:-1] >= vdd / 2) & (enable[1:] < vdd / 2))
    if rises.size != 2:
        raise measure.MeasureError(f"en rises {rises.size} times, the bench makes 2")

    errors = []
    for number, start in enumerate(time[rises]):
        later = time[falls][time[falls] > start]
        end = later[0] if later.size else time[-1]
        words = codes[(strobes > start) & (strobes < end)]
        if words.size < 3:
            raise measure.MeasureError(f"wake-up {number + 1} gives {words.size} words, "
                                       "the bench needs 3")
        print(f"wake-up {number + 1}: first {words[0]}, then {' '.join(map(str, words[1:]))}")
        errors.append(measure.code_error_lsb(words[0], words[-1]))
    _print("first_code_error_lsb", max(errors))


def cm_recovery():
    vdd = _vdd()
    _, codes = measure.extract_codes(_record("cm_recovery"), vdd)
    if codes.size != 3:
        raise measure.MeasureError(f"{codes.size} conversions, the bench makes 3")
    print(f"codes: {codes[0]} at 0.30 V common mode, then {codes[1]} and {codes[2]} at 0.60 V")
    _print("recovery_error_lsb", measure.code_error_lsb(codes[1], codes[2]))


BENCHES = {"sine": sine, "dc8": dc8, "wakeup": wakeup, "cm_recovery": cm_recovery}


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
