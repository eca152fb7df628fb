# ------------------------------------------------------------------------------
# test_blocks.py     model deck results and the cdac capacitance reader
# ------------------------------------------------------------------------------

import pathlib
import re

import numpy as np
import pytest

from siachargeshare import blocks
from siachargeshare.measure import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"
DECKS = pathlib.Path(__file__).parent.parent / "benches" / "model"
VDD   = 1.08

FEMTO = 1e-15
MIM   = {"xc0": 6.9e-15, "xc1": 4.27e-12, "xc2": 4.25e-12}


def copy_with(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("4.3155e-16", 4.3155e-16), ("2.1f", 2.1e-15),
                                         ("0.25F", 0.25e-15), ("3meg", 3e6), ("10", 10.0),
                                         ("1.5pF", 1.5e-12), ("-2m", -2e-3)])
def test_spice_number(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["cap", "{c}", "1.2.3f", ""])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        blocks.spice_number(text)


def test_capacitance_matrix_known():
    text = (CASES / "cdac_tiny.spice").read_text()
    nets = ("p", "n", "a0", "b0")
    elements = blocks.devices(text, "cdac")
    assert [kind for _, _, kind, _ in elements].count("mos") == 2
    matrix = blocks.capacitance_matrix(elements, MIM, nets) / FEMTO
    expected = np.array([
        [3.0 + 4270, 0.1, 0.5, 0],
        [0.1, 1.0 + 4250, 0, 0],
        [0.5, 0, 2.0, 1.25 + 6.9],
        [0, 0, 1.25 + 6.9, 0.4],
    ])
    assert matrix == pytest.approx(expected, abs=1e-9)
    assert (matrix == matrix.T).all()


def test_capacitance_matrix_needs_every_net():
    elements = blocks.devices((CASES / "cdac_tiny.spice").read_text(), "cdac")
    with pytest.raises(MeasureError, match="a1"):
        blocks.capacitance_matrix(elements, MIM, ("p", "n", "a0", "b0", "a1"))


def test_capacitance_matrix_needs_every_mim():
    elements = blocks.devices((CASES / "cdac_tiny.spice").read_text(), "cdac")
    with pytest.raises(MeasureError, match="xc2"):
        blocks.capacitance_matrix(elements, {"xc0": 1e-15, "xc1": 1e-12}, ("p", "n", "a0", "b0"))


def test_duplicate_device():
    with pytest.raises(MeasureError, match="twice"):
        blocks.devices((CASES / "cdac_duplicate.spice").read_text(), "cdac")


def test_unknown_device():
    with pytest.raises(MeasureError, match="cparasitic"):
        blocks.devices((CASES / "cdac_unknown.spice").read_text(), "cdac")


def test_missing_subcircuit():
    with pytest.raises(MeasureError, match="0 subcircuits"):
        blocks.devices((CASES / "cdac_tiny.spice").read_text(), "comparator")


def test_missing_ends(tmp_path):
    path = copy_with(tmp_path, "cdac_tiny.spice", ".ends cdac", "")
    with pytest.raises(MeasureError, match=".ends"):
        blocks.devices(path.read_text(), "cdac")


def test_capacitance_log_known():
    printed = blocks.read_log(CASES / "capacitance_run.log")
    elements = blocks.devices((CASES / "cdac_tiny.spice").read_text(), "cdac")
    values = blocks.mim_values(printed, elements)
    assert values == {"xc0": 6.8960066688e-15, "xc1": 4.2745408415e-12, "xc2": 4.2750982003e-12}
    matrix = blocks.capacitance_matrix(elements, values, ("p", "n", "a0", "b0"))
    assert matrix[0, 0] == pytest.approx(3.0e-15 + 4.2745408415e-12, rel=1e-12)
    assert matrix[2, 3] == pytest.approx(1.25e-15 + 6.8960066688e-15, rel=1e-12)


def test_capacitance_log_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        blocks.read_log(CASES / "capacitance_garbled.log")


def test_capacitance_log_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.read_log(tmp_path / "model_capacitance.log")


def test_mim_values_from_printed():
    elements = blocks.devices((CASES / "cdac_tiny.spice").read_text(), "cdac")
    printed = {f"@c.xdac.{name}.c1[capacitance]": value for name, value in MIM.items()}
    assert blocks.mim_values(printed, elements) == MIM
    del printed["@c.xdac.xc1.c1[capacitance]"]
    with pytest.raises(MeasureError, match="xc1"):
        blocks.mim_values(printed, elements)


# ------------------------------------------------------------------------------
# Decks and logs
# ------------------------------------------------------------------------------

def test_fill():
    assert blocks.fill("a {{x}} b {{x}} {{y}}", {"x": 1, "y": "z"}) == "a 1 b 1 z"
    with pytest.raises(MeasureError, match="no {{w}}"):
        blocks.fill("a {{x}}", {"x": 1, "w": 2})
    with pytest.raises(MeasureError, match="y"):
        blocks.fill("a {{x}} {{y}}", {"x": 1})


LOG = """Circuit: weights

No. of Data Rows : 1089
@n.xcmp.xm1.nsg13_lv_nmos[delvto] = -5.663445164e-04
@c.xdac.xc1.c1[capacitance] = 8.8510550511e-13
ngspice-45 done
"""


def test_log_values():
    printed = blocks.check_log(LOG, "deck")
    assert printed == {"@n.xcmp.xm1.nsg13_lv_nmos[delvto]": -5.663445164e-04,
                       "@c.xdac.xc1.c1[capacitance]": 8.8510550511e-13}


@pytest.mark.parametrize("line", ["Error: measure  x  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  " meas tran x when v(a)=2 rise=1 failed!",
                                  "Error: no such vector zzz",
                                  "ERROR: fatal error in ngspice, exit(1)"])
def test_log_errors(line):
    with pytest.raises(MeasureError, match="ngspice reports"):
        blocks.check_log(LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows"), "deck")


def test_log_cut_short():
    with pytest.raises(MeasureError, match="last line"):
        blocks.check_log(LOG.replace("ngspice-45 done\n", ""), "deck")
    with pytest.raises(MeasureError, match="last line"):
        blocks.check_log("", "deck")


def test_log_printed_twice_differently():
    with pytest.raises(MeasureError, match="printed as"):
        blocks.check_log(LOG.replace("ngspice-45", "@c.xdac.xc1.c1[capacitance] = 1e-12\nngspice-45"),
                         "deck")


def test_draws_compared():
    same = {"@n.xcmp.xm1.nsg13_lv_nmos[delvto]": 1e-3, "@c.xdac.xc1.c1[capacitance]": 8e-13}
    assert blocks.compare_draws({"weights_0": same, "offset": {
        "@n.xcmp.xm1.nsg13_lv_nmos[delvto]": 1e-3}}) == 2
    with pytest.raises(MeasureError, match="differ in mismatch"):
        blocks.compare_draws({"weights_0": same, "offset": {
            "@n.xcmp.xm1.nsg13_lv_nmos[delvto]": 2e-3}})


DECK = """probe deck
.include {{header}}
.include {{netlist}}
Xdac  p n vref pre0 pre0b polp0 polp0b poln0 poln0b vss cdac
XNck1 cmp_clk_b cmp_clk vss vss  sg13_lv_nmos w=0.5u l=0.13u
Xw1   clk_c vss cparasitic c=5f
Vdd   vdd 0 {vdd}
XN1   trk_b trk vss vss  sg13_lv_nmos w=1u l=0.13u
"""


def test_draw_probes():
    text = (CASES / "cdac_tiny.spice").read_text()
    assert blocks.block_instances(DECK) == [("xdac", "cdac"), ("xnck1", "sg13_lv_nmos"),
                                            ("xw1", "cparasitic")]
    lines = blocks.draw_probes(DECK, text).splitlines()
    assert lines == ["print @c.xdac.xc0.c1[capacitance]", "print @c.xdac.xc1.c1[capacitance]",
                     "print @c.xdac.xc2.c1[capacitance]",
                     "print @n.xdac.xm0.nsg13_lv_pmos[delvto]",
                     "print @n.xdac.xm1.nsg13_lv_nmos[delvto]",
                     "print @n.xnck1.nsg13_lv_nmos[delvto]"]


def test_draw_probes_unknown_block():
    text = (CASES / "cdac_tiny.spice").read_text()
    with pytest.raises(MeasureError, match="comparator"):
        blocks.draw_probes(DECK.replace("cdac\n", "comparator\n", 1), text)


def block_lines(path):
    """Instance and model of each leading subcircuit instance, after the includes."""
    text = path.read_text()
    body = text[text.index(".include {{netlist}}") + len(".include {{netlist}}"):]
    elements = []
    for line in blocks._logical_lines(body):
        fields = line.split()
        if not fields[0].startswith("x"):
            break
        plain = [field for field in fields if "=" not in field]
        elements.append((plain[0], plain[-1], tuple(field for field in fields if "=" in field)))
    return elements


def test_decks_open_with_the_same_blocks():
    """Every model deck holds a prefix of the weights deck's blocks, in its order."""
    full = block_lines(DECKS / "weights.sp")
    cells = ("comparator", "cdac", "bootstrap", "array_driver")
    assert [model for _, model, _ in full if model in cells] == \
        ["comparator", "cdac", "bootstrap", "bootstrap", "array_driver"]
    for deck in ("capacitance.sp", "offset.sp", "noise.sp", "sampling.sp"):
        elements = block_lines(DECKS / deck)
        assert elements == full[:len(elements)], deck
        text = (DECKS / deck).read_text()
        for instance in ("xcmp", "xdac", "xbsp", "xbsn", "xdrv"):
            count = len(re.findall(rf"^{instance}\s", text, re.IGNORECASE | re.MULTILINE))
            assert count == (instance in [name for name, _, _ in elements]), (deck, instance)


def test_decks_carry_their_markers():
    for deck in DECKS.glob("*.sp"):
        markers = set(blocks.MARKER.findall(deck.read_text()))
        assert {"header", "netlist", "draws"} <= markers, deck.name


# ------------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------------

def test_weights_known():
    run = blocks.weights_run(CASES / "weights_run.txt", VDD)
    assert run["vd"] == pytest.approx(0.79218750, abs=1e-12)
    assert run["residue"] == pytest.approx([0.7921, -0.3134, 0.1622, -0.0712, 0.0431, -0.0123,
                                            0.0087, -0.0035, 0.0011], abs=1e-9)
    assert run["common_mode"] == pytest.approx([0.6004, 0.5987, 0.5979, 0.5975, 0.5972, 0.5969,
                                                0.5967, 0.5966, 0.5965], abs=1e-9)
    assert run["decision"] == [1, 0, 1, 0, 1, 0, 1, 0]


def test_weights_bit7_alone():
    run = blocks.weights_run(CASES / "weights_short_run.txt", VDD, strobes=2)
    assert run["residue"] == pytest.approx([0.7921, -0.3134], abs=1e-9)
    assert run["common_mode"] == pytest.approx([0.6004, 0.5987], abs=1e-9)
    assert run["decision"] == [1]


@pytest.mark.parametrize("name, strobes", [("weights_run.txt", 2), ("weights_short_run.txt", 9),
                                           ("weights_run.txt", 8)])
def test_weights_wrong_length(name, strobes):
    with pytest.raises(MeasureError, match="strobe"):
        blocks.weights_run(CASES / name, VDD, strobes)


def test_weights_strobe_inverted(tmp_path):
    lines = (CASES / "weights_run.txt").read_text().splitlines()
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        fields[4] = f"{VDD - float(fields[4]):.10e}"
        lines[number] = " ".join(fields)
    path = tmp_path / "inverted.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="strobe"):
        blocks.weights_run(path, VDD)


def test_weights_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.weights_run(tmp_path / "model_weights_0.txt", VDD)


def test_weights_garbled(tmp_path):
    path = copy_with(tmp_path, "weights_run.txt", " 1.0800000000e+00", " 1.08e+00x")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.weights_run(path, VDD)


def test_weights_strobe_missing(tmp_path):
    lines = (CASES / "weights_run.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(MeasureError, match="strobe"):
        blocks.weights_run(path, VDD)


def test_weights_unresolved(tmp_path):
    # the latch half way when the last strobe read falls, that of b1
    lines = (CASES / "weights_run.txt").read_text().splitlines()
    fall = 80e-9 + 7.5 / 60e6
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        if fall - 1.1e-9 < float(fields[0]) < fall:
            fields[3] = "5.4000000000e-01"
            lines[number] = " ".join(fields)
    path = tmp_path / "metastable.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="b1 is unresolved"):
        blocks.weights_run(path, VDD)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_offset_known():
    result = blocks.trip_points(CASES / "offset_steps.txt")
    assert result["first"]["common_mode_v"] == pytest.approx(0.598712)
    assert result["first"]["offset_v"] == pytest.approx(-2.8046875e-3, abs=1e-12)
    assert result["last"]["common_mode_v"] == pytest.approx(0.596431)
    assert result["last"]["offset_v"] == pytest.approx(2.265625e-3, abs=1e-12)


def test_offset_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.trip_points(tmp_path / "model_offset.txt")


def test_offset_garbled():
    with pytest.raises(MeasureError, match="fields"):
        blocks.trip_points(CASES / "offset_garbled.txt")


def test_offset_latch_disagrees(tmp_path):
    path = copy_with(tmp_path, "offset_steps.txt", "8 0.598712 -0.002 1 0 1", "8 0.598712 -0.002 1 0 0")
    with pytest.raises(MeasureError, match="no clear decision"):
        blocks.trip_points(path)


def test_offset_not_monotonic(tmp_path):
    path = copy_with(tmp_path, "offset_steps.txt", "0 0.596431 0.004 1 0 1", "0 0.596431 0.004 0 1 0")
    with pytest.raises(MeasureError, match="not monotonic"):
        blocks.trip_points(path)


def test_offset_outside_search(tmp_path):
    text = (CASES / "offset_steps.txt").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("0 ")]
    lines += ["0 0.596431 0 1 0 1", "0 0.596431 -0.008 1 0 1", "0 0.596431 -0.012 1 0 1"]
    path = tmp_path / "outside.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="outside the search"):
        blocks.trip_points(path)


def test_offset_wide_bracket(tmp_path):
    text = (CASES / "offset_steps.txt").read_text()
    lines = [line for line in text.splitlines() if "0.0022812" not in line
             and "0.0023125" not in line and "0.002375" not in line]
    path = tmp_path / "wide.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="uV wide"):
        blocks.trip_points(path)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_known():
    bias = blocks.noise_bias(CASES / "noise_bias_run.txt")
    assert bias["integration"] == pytest.approx(7.6884e-10)
    assert (bias["xn"], bias["xp"], bias["son"], bias["sop"]) == \
        pytest.approx((0.55125, 0.559354, 0.973218, 0.970719))
    noise = blocks.noise_estimate(bias, CASES / "noise_run.txt")
    assert noise["comparator_rms_v"] == pytest.approx(0.000158484)
    assert noise["kind"] == "estimate from .noise at the start of regeneration"
    assert noise["integration_time_s"] == pytest.approx(7.6884e-10)
    assert noise["band_hz"] == pytest.approx([1e3, 1 / (2 * 7.6884e-10)])
    assert noise["common_mode_v"] == pytest.approx(0.5975)
    assert noise["tail_transient_v"] == pytest.approx(0.119651)
    assert noise["tail_held_v"] == pytest.approx(0.1085)


def test_noise_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.noise_bias(tmp_path / "model_noise_bias.txt")
    bias = blocks.noise_bias(CASES / "noise_bias_run.txt")
    with pytest.raises(MeasureError, match="no such file"):
        blocks.noise_estimate(bias, tmp_path / "model_noise.txt")


def test_noise_garbled():
    bias = blocks.noise_bias(CASES / "noise_bias_run.txt")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.noise_estimate(bias, CASES / "noise_garbled.txt")


def test_noise_bias_column_missing(tmp_path):
    path = copy_with(tmp_path, "noise_bias_run.txt", " son ", " sonn ")
    with pytest.raises(MeasureError, match="no column son"):
        blocks.noise_bias(path)


def test_noise_two_rows(tmp_path):
    lines = (CASES / "noise_run.txt").read_text().splitlines()
    path = tmp_path / "two_rows.txt"
    path.write_text("\n".join(lines + lines[-1:]) + "\n")
    bias = blocks.noise_bias(CASES / "noise_bias_run.txt")
    with pytest.raises(MeasureError, match="2 rows, the deck writes one"):
        blocks.noise_estimate(bias, path)


def test_noise_integration_out_of_range(tmp_path):
    path = copy_with(tmp_path, "noise_bias_run.txt", "7.6884E-10", "9.6884E-09")
    with pytest.raises(MeasureError, match="integration time"):
        blocks.noise_bias(path)


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def test_sampling_known():
    fit = blocks.sampling_fit(CASES / "sampling_run.txt", VDD)
    assert fit["samples"] == 8
    assert fit["offset_v"] == pytest.approx(1.2e-4, rel=1e-6)
    assert fit["gain"] == pytest.approx(-1.5e-3, rel=1e-6)
    assert fit["cubic_per_v2"] == pytest.approx(-2.5e-3, rel=1e-6)
    assert fit["delay_s"] == pytest.approx(-0.93e-9, rel=1e-6)
    assert fit["delay_curvature_s_per_v2"] == pytest.approx(-4.6e-11, rel=1e-5)
    assert fit["residual_v"] < 1e-9


def test_sampling_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.sampling_fit(tmp_path / "model_sampling.txt", VDD)


def test_sampling_garbled(tmp_path):
    lines = (CASES / "sampling_run.txt").read_text().splitlines()
    lines[20] = lines[20].rsplit(" ", 1)[0]
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        blocks.sampling_fit(path, VDD)


def test_sampling_too_few(tmp_path):
    lines = (CASES / "sampling_run.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:-9]) + "\n")
    with pytest.raises(MeasureError, match="7 complete samples"):
        blocks.sampling_fit(path, VDD)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

ENVIRONMENT = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
               "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_CORNER": "slow",
               "SIGNOFF_SEED": "", "SIGNOFF_VDD": "1.08", "SIGNOFF_VREF": "1.0",
               "SIGNOFF_VCM": "0.6", "SIGNOFF_TEMP": "-20"}


def test_corner(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    setting = blocks.corner()
    assert (setting["corner"], setting["seed"], setting["vdd"], setting["temp_c"]) == \
        ("slow", None, 1.08, -20.0)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert blocks.corner()["seed"] == 3


def test_corner_incomplete(monkeypatch):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(MeasureError, match="SIGNOFF_VREF"):
        blocks.corner()
    monkeypatch.setenv("SIGNOFF_VREF", "one")
    with pytest.raises(MeasureError, match="not a number"):
        blocks.corner()
