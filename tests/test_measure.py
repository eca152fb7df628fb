# ------------------------------------------------------------------------------
# test_measure.py     known-answer and bad-input tests of measure
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from siachargeshare.measure import (
    DATA_BITS, MeasureError, code_error_lsb, coherent_bin, endpoint_fit,
    extract_codes, nonoverlap_ns, read_wrdata, sampled_error, samples, sndr_db, worst_abs,
)

CASES = pathlib.Path(__file__).with_name("cases")

VDD          = 1.2
FULL_SCALE   = 1.60
LSB          = FULL_SCALE / 512
RECORD_CODES = [0b100000001, 0b000000011, 256, 511, 0, 202]
STROBE_RISES = [50e-9 + 200e-9 * frame + 25e-12 for frame in range(6)]


def strobe_record():
    return read_wrdata(CASES / "strobe_record.txt")


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_record_columns():
    record = strobe_record()
    assert list(record) == ["time", "v(valid)", *DATA_BITS]
    assert all(column.size == record["time"].size for column in record.values())
    assert record["time"][0] == 0.0
    assert record["v(valid)"].max() == pytest.approx(VDD)


def test_record_matches_generator():
    spec = importlib.util.spec_from_file_location("make_strobe_record",
                                                  CASES / "make_strobe_record.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CASES / "strobe_record.txt").read_text() == generator.record_text()


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt",         "no such file"),
    ("wrdata_empty.txt",           "file is empty"),
    ("wrdata_header_only.txt",     "header only"),
    ("wrdata_no_header.txt",       "missing header"),
    ("wrdata_short_row.txt",       r":3: row has 2 fields, the header has 3"),
    ("wrdata_not_number.txt",      r"'1\.2000000x0e\+00' in column v\(valid\) is not a number"),
    ("wrdata_nan.txt",             r"value nan in column v\(valid\) is not finite"),
    ("wrdata_inf.txt",             r"value inf in column v\(valid\) is not finite"),
    ("wrdata_time_backwards.txt",  r":4: time is not strictly increasing"),
])
def test_read_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# ------------------------------------------------------------------------------
# Output codes
# ------------------------------------------------------------------------------

def test_codes_from_record():
    times, codes = extract_codes(strobe_record(), VDD)
    assert codes.tolist() == RECORD_CODES
    assert times == pytest.approx(STROBE_RISES, abs=1e-13)


def test_bit_order():
    record = strobe_record()
    _, codes = extract_codes(record, VDD, bits=DATA_BITS[::-1])
    assert codes[:2].tolist() == [0b100000001, 0b110000000]


def test_final_pulse_cut_off_is_dropped():
    record = strobe_record()
    keep = record["time"] < STROBE_RISES[-1] + 8e-9
    _, codes = extract_codes({name: column[keep] for name, column in record.items()}, VDD)
    assert codes.tolist() == RECORD_CODES[:-1]


def test_only_pulse_cut_off():
    record = strobe_record()
    keep = record["time"] < STROBE_RISES[0] + 8e-9
    with pytest.raises(MeasureError, match="never falls before the record ends"):
        extract_codes({name: column[keep] for name, column in record.items()}, VDD)


def test_missing_bit_column():
    record = strobe_record()
    del record["v(d3)"]
    with pytest.raises(MeasureError, match=r"no column v\(d3\)"):
        extract_codes(record, VDD)


def test_bit_at_mid_level():
    record = strobe_record()
    record["v(d3)"] = np.full(record["time"].size, 0.6)
    with pytest.raises(MeasureError, match=r"bit v\(d3\) is at 0\.6 V .* not a logic level"):
        extract_codes(record, VDD)


def test_strobe_never_rises():
    record = strobe_record()
    record["v(valid)"] = np.zeros(record["time"].size)
    with pytest.raises(MeasureError, match=r"strobe v\(valid\) never rises"):
        extract_codes(record, VDD)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def sine(count, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_coherent_bin():
    assert coherent_bin(1024, 5e6, 2.4e6) == (491, pytest.approx(5e6 * 491 / 1024))
    assert coherent_bin(4096, 5e6, 2.4e6)[0] == 1967
    assert coherent_bin(1000, 1.0, 0.155)[0] == 153


def test_coherent_bin_above_nyquist():
    with pytest.raises(MeasureError, match="not below half of f_sample"):
        coherent_bin(1024, 5e6, 2.6e6)


def test_sndr_ideal_quantiser():
    count = 1024
    cycles, _ = coherent_bin(count, 5e6, 2.4e6)
    exact = 256 + sine(count, cycles, 255.5)
    codes = np.floor(exact)
    error = codes + 0.5 - exact
    expected = 10 * np.log10(255.5 ** 2 / 2 / np.var(error))
    assert expected == pytest.approx(6.02 * 9 + 1.76, abs=0.5)
    assert sndr_db(codes) == pytest.approx(expected, abs=0.5)


def test_sndr_added_tone():
    record = 100 + sine(1024, 37, 1.0) + sine(1024, 111, 0.01, phase=1.1)
    assert sndr_db(record) == pytest.approx(40.0, abs=1e-6)


def test_sndr_nyquist_tone_counted_once():
    record = sine(1024, 37, 1.0) + 0.01 * (-1.0) ** np.arange(1024)
    assert sndr_db(record) == pytest.approx(10 * np.log10(0.5 / 0.01 ** 2), abs=1e-6)


def test_sndr_given_bin():
    record = sine(1024, 37, 1.0) + sine(1024, 41, 0.1)
    assert sndr_db(record) == pytest.approx(20.0, abs=1e-6)
    assert sndr_db(record, signal_bin=37) == pytest.approx(20.0, abs=1e-6)
    assert sndr_db(record, signal_bin=41) == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("record, signal_bin, message", [
    (np.arange(15.0),                     None, "at least 16 points, got 15"),
    (np.append(np.arange(31.0), np.nan),  None, r"codes\[31\] is not finite"),
    (np.full(64, 256.0),                  None, "record is constant"),
    (sine(64, 5, 1.0),                    0,    "signal_bin 0 is outside 1 to 32"),
    (sine(64, 5, 1.0),                    33,   "signal_bin 33 is outside 1 to 32"),
])
def test_sndr_bad_input(record, signal_bin, message):
    with pytest.raises(MeasureError, match=message):
        sndr_db(record, signal_bin)


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

LINE_CODES = np.array([15, 84, 153, 222, 290, 359, 428, 497], dtype=float)
LINE_INPUTS = (LINE_CODES - 256) * LSB


def test_endpoint_ideal_line():
    fit = endpoint_fit(LINE_INPUTS, LINE_CODES, vref=1.0)
    assert fit.endpoint_error_lsb == pytest.approx(0, abs=1e-9)
    assert fit.full_scale_v == pytest.approx(FULL_SCALE)
    assert fit.full_scale_ratio == pytest.approx(1.60)
    assert fit.full_scale_error_pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("moves, worst", [
    ({2: +1.5, 5: -2.5}, -2.5),
    ({2: -2.5, 5: +1.5}, -2.5),
    ({2: +2.5, 5: -1.5}, +2.5),
])
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1), [3, 0, 6, 2, 7, 5, 1, 4]])
def test_endpoint_moved_points(moves, worst, order):
    codes = LINE_CODES.copy()
    for index, move in moves.items():
        codes[index] += move
    fit = endpoint_fit(LINE_INPUTS[order], codes[order], vref=1.0)
    assert fit.endpoint_error_signed_lsb == pytest.approx(worst)
    assert fit.endpoint_error_lsb == pytest.approx(abs(worst))
    assert fit.worst_input_v == pytest.approx(LINE_INPUTS[2 if abs(moves[2]) == 2.5 else 5])


@pytest.mark.parametrize("gain, vref, error_pct", [
    (1.02, 1.0, +2.0),
    (0.97, 1.0, -3.0),
    (0.90, 0.9,  0.0),
])
def test_endpoint_full_scale(gain, vref, error_pct):
    inputs = np.linspace(-0.76, 0.76, 8)
    codes = 256 + inputs / (LSB * gain)
    fit = endpoint_fit(inputs, codes, vref=vref)
    assert fit.full_scale_v == pytest.approx(FULL_SCALE * gain)
    assert fit.full_scale_error_pct == pytest.approx(error_pct, abs=1e-9)


def test_endpoint_offset_not_counted():
    codes = LINE_CODES.copy()
    codes[4] += 1.0
    plain = endpoint_fit(LINE_INPUTS, codes, vref=1.0)
    shifted = endpoint_fit(LINE_INPUTS, codes + 7, vref=1.0)
    assert shifted.endpoint_error_signed_lsb == pytest.approx(plain.endpoint_error_signed_lsb)
    assert shifted.full_scale_error_pct == pytest.approx(plain.full_scale_error_pct)
    assert plain.endpoint_error_signed_lsb == pytest.approx(1.0)


@pytest.mark.parametrize("inputs, codes, message", [
    ([-0.5, 0.0, 0.5],        [100, 200, 100],        "end codes are equal"),
    ([-0.5, 0.5],             [100, 400],             "at least 3 points, got 2"),
    ([-0.5, 0.0, 0.5],        [100, 200],             "3 inputs but 2 codes"),
    ([-0.5, 0.0, 0.5],        [400, 200, 100],        "codes run backwards"),
    ([-0.5, np.inf, 0.5],     [100, 200, 400],        r"inputs\[1\] is not finite"),
    ([-0.5, 0.0, 0.5],        [100, np.nan, 400],     r"codes\[1\] is not finite"),
])
def test_endpoint_bad_input(inputs, codes, message):
    with pytest.raises(MeasureError, match=message):
        endpoint_fit(inputs, codes, vref=1.0)


# ------------------------------------------------------------------------------
# Switch timing
# ------------------------------------------------------------------------------

def logic_wave(time, edges, start_high=False):
    """Logic level that toggles at each edge time, with 0.2 ns linear ramps."""
    corners, levels = [time[0]], [VDD if start_high else 0.0]
    for edge in edges:
        corners += [edge - 0.1e-9, edge + 0.1e-9]
        levels += [levels[-1], VDD - levels[-1]]
    return np.interp(time, corners, levels)


def switch_record():
    time = np.linspace(0, 100e-9, 10001)
    return {
        "time": time,
        "track": logic_wave(time, [10e-9, 33e-9, 60e-9], start_high=True),
        "pol":   logic_wave(time, [12e-9, 30e-9, 61.5e-9, 80e-9]),
    }


def test_nonoverlap_known_gaps():
    record = switch_record()
    assert nonoverlap_ns(record, "track", "pol", VDD) == pytest.approx(1.5, abs=1e-6)
    assert nonoverlap_ns(record, "pol", "track", VDD) == pytest.approx(3.0, abs=1e-6)


def test_nonoverlap_signal_lists():
    record = switch_record()
    record["pre"] = logic_wave(record["time"], [10.5e-9, 33.5e-9, 60.8e-9], start_high=True)
    assert nonoverlap_ns(record, ["track", "pre"], ["pol"], VDD) == pytest.approx(0.7, abs=1e-6)
    assert nonoverlap_ns(record, ["pre", "track"], ["pol"], VDD) == pytest.approx(0.7, abs=1e-6)


def test_nonoverlap_overlap_is_negative():
    record = switch_record()
    record["pol"] = logic_wave(record["time"], [9e-9, 30e-9])
    assert nonoverlap_ns(record, "track", "pol", VDD) == pytest.approx(-1.0, abs=1e-6)


def test_nonoverlap_no_pair():
    record = switch_record()
    record["pol"] = np.zeros(record["time"].size)
    with pytest.raises(MeasureError, match="no fall of track is followed by a rise of pol"):
        nonoverlap_ns(record, "track", "pol", VDD)


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([1.0, -2.0], -2.0),
    ([-2.0, 1.0], -2.0),
    ([2.0, -1.0],  2.0),
    ([-1.0, 2.0],  2.0),
])
def test_worst_abs(values, worst):
    assert worst_abs(values) == worst


def test_worst_abs_empty():
    with pytest.raises(MeasureError, match="no values"):
        worst_abs([])


def test_code_error():
    assert code_error_lsb(255, 257) == 2
    assert code_error_lsb(257, 255) == 2
    with pytest.raises(MeasureError, match="first is not finite"):
        code_error_lsb(np.nan, 255)


# ------------------------------------------------------------------------------
# Sampled error
# ------------------------------------------------------------------------------

def sampling_record(frames, amplitude=0.8, offset=0.0, delay=0.0):
    """Track crosses vdd/2 at 49.875 ns in each 200 ns frame, and P - N holds from then on."""
    time = np.arange(0, frames * 200e-9, 0.25e-9)
    phase = time % 200e-9
    track = np.where((phase >= 8e-9) & (phase < 50e-9), VDD, 0.0)
    frequency = 15 / 32 / 200e-9

    def source(at):
        return amplitude * np.sin(2 * np.pi * frequency * at + 0.3)

    def slope(at):
        return amplitude * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * at + 0.3)

    edge = time - phase + 49.875e-9
    held = np.where(phase >= 50e-9, source(edge) + offset + delay * slope(edge), source(time))
    return time, track, source(time), held


def test_samples_known():
    time, track, source, held = sampling_record(4, offset=1e-3, delay=-40e-12)
    instants, inputs, slopes, errors = samples(time, track, source, held, VDD, 200e-9, 10e-9)
    assert instants == pytest.approx([249.875e-9, 449.875e-9, 649.875e-9], abs=1e-12)
    frequency = 15 / 32 / 200e-9
    assert slopes == pytest.approx(0.8 * 2 * np.pi * frequency
                                   * np.cos(2 * np.pi * frequency * instants + 0.3), rel=1e-3)
    assert errors == pytest.approx(1e-3 - 40e-12 * slopes, abs=5e-6)
    assert np.all(inputs == np.interp(instants, time, source))


def test_samples_none_after():
    time, track, source, held = sampling_record(2)
    assert samples(time, track, source, held, VDD, 400e-9, 10e-9)[0].size == 0


def test_sampled_error_too_few():
    time, track, source, held = sampling_record(8)
    with pytest.raises(MeasureError, match="7 complete samples, the fit needs 8"):
        sampled_error(time, track, source, held, VDD, 200e-9, 10e-9)


def test_sampled_error_without_spread():
    time, track, source, held = sampling_record(12, amplitude=0.0)
    with pytest.raises(MeasureError, match="do not spread"):
        sampled_error(time, track, source, held, VDD, 200e-9, 10e-9)


def test_samples_garbled():
    time, track, source, held = sampling_record(3)
    held[100] = np.nan
    with pytest.raises(MeasureError, match="held"):
        samples(time, track, source, held, VDD, 200e-9, 10e-9)
