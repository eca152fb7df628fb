# ------------------------------------------------------------------------------
# test_model.py     known answers of the converter model
# ------------------------------------------------------------------------------

import copy

import numpy as np
import pytest

from siachargeshare import bench, measure, model
from siachargeshare.blocks import WEIGHT_RUNS

LSB = 1.6 / 512


def converter(**changes):
    parameters = model.ideal_parameters()
    return model.Parameters(**{**parameters.__dict__, **changes})


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

def test_ideal_transfer():
    transfer = model.transfer(model.ideal_parameters(), points_per_lsb=128)
    ideal = (np.arange(1, 512) - 256) * LSB
    assert np.abs(transfer.thresholds_v - ideal).max() <= LSB / 128 + 1e-12
    assert np.abs(transfer.dnl_lsb).max() < 0.01
    assert transfer.missing_codes == 0
    assert transfer.lsb_v == pytest.approx(LSB, rel=1e-4)


def test_ideal_codes_and_ends():
    parameters = model.ideal_parameters()
    inputs = [-0.9, -0.8 + 0.5 * LSB, -0.5 * LSB, 0.5 * LSB, 100.5 * LSB, 0.8 - 0.5 * LSB, 0.88]
    assert list(model.convert(parameters, inputs)) == [0, 0, 255, 256, 356, 511, 511]


def test_ideal_attenuation():
    # the comparator sees Cs / (Cs + 2 x connected) of the input
    parameters = model.ideal_parameters()
    _, differences, _ = model.convert(parameters, [1e-3 * LSB], trace=True)
    assert differences[0][0] == pytest.approx(1e-3 * LSB)
    residues, _ = model.forced(parameters, 511, 0.6 + 0.05, 0.6 - 0.05)
    last = residues[-1][0]
    expected = (640 * 0.1 - 2 * 255 * 1.0) / (640 + 2 * 255)
    assert last == pytest.approx(expected, rel=1e-9)


def test_ideal_sine():
    codes, signal_bin = model.sine_codes(model.ideal_parameters())
    # 9 bits at -1 dBFS
    assert measure.sndr_db(codes, signal_bin) == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.3)


# ------------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------------

def test_offset_gives_mid_scale_dnl():
    # 1 mV moves the MSB threshold by 1 mV and the LSB ones by 1 mV / 0.557
    transfer = model.transfer(converter(offset=(1e-3, 1e-3)), points_per_lsb=256)
    expected = 1e-3 * (1150 / 640 - 1) / LSB
    assert expected == pytest.approx(0.26, abs=0.01)
    assert transfer.dnl_lsb[254] == pytest.approx(-expected, abs=0.01)
    assert transfer.dnl_lsb[255] == pytest.approx(expected, abs=0.01)


def test_offset_sign():
    assert model.convert(converter(offset=(2e-3, 2e-3)), [1e-3])[0] == 255
    assert model.convert(converter(offset=(-2e-3, -2e-3)), [-1e-3])[0] == 256


def test_bit7_weight_error_gives_its_dnl():
    # bit 7 a quarter LSB heavy widens codes 255 and 256 by that much
    precharge = np.full((8, 2), 1.0)
    precharge[7] *= 1 + 0.25 / 128
    transfer = model.transfer(converter(precharge=precharge), points_per_lsb=256)
    assert transfer.dnl_lsb[254] == pytest.approx(0.25, abs=0.01)
    assert transfer.dnl_lsb[255] == pytest.approx(0.25, abs=0.01)
    others = np.delete(transfer.dnl_lsb, [254, 255])
    assert np.abs(others).max() < 0.01


def test_bit0_light_gives_its_dnl():
    # bit 0 at half weight moves the odd thresholds half an LSB towards the
    # even ones, up where bit 1 is 0 and down where it is 1
    precharge = np.full((8, 2), 1.0)
    precharge[0] *= 0.5
    transfer = model.transfer(converter(precharge=precharge), points_per_lsb=256)
    codes_100_to_103 = transfer.dnl_lsb[99:103]
    assert codes_100_to_103 == pytest.approx([0.5, -0.5, -0.5, 0.5], abs=0.01)


def test_full_scale_follows_precharge():
    transfer = model.transfer(converter(precharge=np.full((8, 2), 0.9)), points_per_lsb=64)
    assert transfer.lsb_v == pytest.approx(0.9 * LSB, rel=2e-3)


def test_plate_parasitic_moves_common_mode():
    parameters = model.ideal_parameters()
    matrix = parameters.capacitance.copy()
    for bit in range(8):
        matrix[2 + bit, 2 + bit] = 0.05 * 2 ** bit * 6.3e-15      # plate a to ground
    drifting = converter(capacitance=matrix)
    _, commons = model.forced(drifting, 511, 0.6, 0.6)
    _, steady = model.forced(parameters, 511, 0.6, 0.6)
    assert np.abs(steady - 0.6).max() < 1e-12
    # plate a carries vref into the node, so the common mode rises
    assert commons[-1][0] > 0.6 + 1e-3


def test_noise_is_seeded():
    parameters = converter(comparator_noise_v=0.5e-3)
    first, _ = model.sine_codes(parameters, seed=3)
    again, _ = model.sine_codes(parameters, seed=3)
    other, _ = model.sine_codes(parameters, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_ktc_noise():
    # 640 x 6.3 fF a side at 300 K
    assert model.ktc_noise_v(model.ideal_parameters()) == pytest.approx(
        np.sqrt(2 * 1.380649e-23 * 300 / (640 * 6.3e-15)), rel=1e-9)


def test_sampling_error_terms():
    parameters = converter(sampling=(1e-3, 0.01, 0.02, 10e-12, 5e-12))
    error = model.sampling_error(parameters, np.array([0.5]), np.array([1e7]))
    assert error[0] == pytest.approx(1e-3 + 0.005 + 0.02 * 0.125 + (10e-12 + 5e-12 * 0.25) * 1e7)


# ------------------------------------------------------------------------------
# Parameters from block simulations
# ------------------------------------------------------------------------------

def synthetic_blocks(truth, netlist_matrix, plan=WEIGHT_RUNS):
    """Block results whose forced runs are made by the model from known parameters."""
    runs = []
    for path, target, decisions in plan:
        held = target * LSB
        residues, commons = model.forced(truth, path, 0.6 + held / 2, 0.6 - held / 2)
        runs.append({"path": path, "vd": held, "residue": list(residues[:decisions, 0]),
                     "common_mode": list(commons[:decisions, 0]),
                     "decision": [0] * (decisions - 1)})
    return {
        "corner": "slow", "seed": 1, "vdd": 1.08, "vref": 1.0, "vcm": 0.6, "temp_c": -20,
        "capacitance": {"nets": list(model.NETS), "matrix": netlist_matrix.tolist()},
        "weights": runs,
        "offset": {"first": {"common_mode_v": 0.60, "offset_v": 0.4e-3},
                   "last": {"common_mode_v": 0.59, "offset_v": 0.6e-3}},
        "noise": {"comparator_rms_v": 0.3e-3, "kind": "estimate"},
        "sampling": {"offset_v": 0.0, "gain": 0.0, "cubic_per_v2": 0.0, "delay_s": 0.0,
                     "delay_curvature_s_per_v2": 0.0, "residual_v": 0.0},
    }


def drawn_array(generator):
    """A netlist with wires and plate parasitics, and the switches that it lacks."""
    unit = 6.3e-15
    netlist = model.ideal_parameters().capacitance.copy()
    size = len(model.NETS)
    wires = generator.uniform(0, 0.3e-15, (size, size))
    wires = np.triu(wires, 1)
    netlist += wires + wires.T
    for net in range(size):
        netlist[net, net] += generator.uniform(0.1e-15, 1e-15)
    switches = 0.02 * unit * 2.0 ** np.arange(8) * generator.uniform(0.5, 1.5, 8)
    switches[:4] = switches[4] * 2.0 ** (np.arange(4) - 4)
    return netlist, switches


@pytest.fixture(name="case")
def fixture_case():
    generator = np.random.default_rng(7)
    netlist, switches = drawn_array(generator)
    true_matrix = model._with_devices(netlist, switches)
    precharge = 1.0 + generator.uniform(-0.003, 0.003, (8, 2))
    plate_b = generator.uniform(-0.003, 0.003, (8, 2))
    truth = converter(capacitance=true_matrix, precharge=precharge, precharge_b=plate_b)
    return truth, switches, synthetic_blocks(truth, netlist)


def test_fit_recovers_devices_and_precharge(case):
    truth, switches, blocks = case
    parameters, fit = model.parameters_from_blocks(blocks)
    assert np.nanmax(fit["attenuation_residual"]) < 1e-5
    assert parameters.precharge_slope == pytest.approx(0.0, abs=1e-6)
    assert np.abs(parameters.precharge - truth.precharge).max() < 1e-6
    assert np.abs(parameters.precharge_b - truth.precharge_b).max() < 1e-6
    assert fit["mirrored"] == []
    assert fit["runs"][7] == [2, 3]
    assert fit["runs"][0] == [2, 1]
    assert np.max(fit["weight_residual_lsb"]) < 1e-4
    assert parameters.offset == (0.4e-3, 0.6e-3)
    for run in blocks["weights"]:
        held = run["residue"][0]
        residues, _ = model.forced(parameters, run["path"], 0.6 + held / 2, 0.6 - held / 2)
        assert residues[:len(run["residue"]), 0] == pytest.approx(run["residue"], abs=1e-6)
    expected = model.transfer(converter(capacitance=truth.capacitance, precharge=truth.precharge,
                                        precharge_b=truth.precharge_b, offset=(0.4e-3, 0.6e-3),
                                        offset_common_mode=(0.60, 0.59)))
    found = model.transfer(parameters)
    assert np.abs(found.thresholds_v - expected.thresholds_v).max() < LSB / 32


def test_fit_recovers_switch_capacitance(case):
    truth, switches, _ = case
    netlist = model._with_devices(truth.capacitance, -switches)
    _, fit = model.parameters_from_blocks(synthetic_blocks(truth, netlist))
    assert fit["switch_capacitance_f"] == pytest.approx(switches, rel=1e-4, abs=1e-19)


@pytest.mark.parametrize("heavier", [model.POLP, model.POLN])
def test_fit_recovers_bit7_asymmetry(heavier):
    # bit 7 a third of an LSB heavier in one polarity, from its plate a
    generator = np.random.default_rng(11)
    netlist, switches = drawn_array(generator)
    precharge = np.full((8, 2), 0.995)
    precharge[7, heavier] += 1 / 3 / 128
    plate_b = np.full((8, 2), 0.002)
    truth = converter(capacitance=model._with_devices(netlist, switches), precharge=precharge,
                      precharge_b=plate_b)
    expected = model.bit_weights(truth)[7]
    assert (expected[heavier] - expected[1 - heavier]) == pytest.approx(1 / 3, abs=0.02)

    parameters, fit = model.parameters_from_blocks(synthetic_blocks(truth, netlist))
    assert fit["mirrored"] == []
    assert parameters.precharge[7] == pytest.approx(precharge[7], abs=1e-6)
    assert fit["weight_lsb"][7] == pytest.approx(expected, abs=1e-4)
    found = model.transfer(parameters).dnl_lsb[254]
    assert found == pytest.approx(model.transfer(truth).dnl_lsb[254], abs=0.02)


def test_bit_weights_of_an_ideal_array():
    precharge = np.full((8, 2), 1.0)
    precharge[7, model.POLP] = 1.01
    weights = model.bit_weights(converter(precharge=precharge))
    assert weights[:, model.POLN] == pytest.approx(2.0 ** np.arange(8), rel=1e-9)
    assert weights[:7, model.POLP] == pytest.approx(2.0 ** np.arange(7), rel=1e-9)
    assert weights[7, model.POLP] == pytest.approx(128 * 1.01, rel=1e-9)


def test_weight_residual_of_a_disturbed_run(case):
    # 0.1 LSB at the sampled input added before the decision after bit 5
    truth, _, _ = case
    plan = ((257, 0.0, 9), (257, 2.0, 9))
    runs = synthetic_blocks(truth, truth.capacitance, plan)["weights"]
    residuals, count = model.weight_residuals(truth, runs)
    assert np.nanmax(residuals) < 1e-6
    assert count[7].tolist() == [0, 2] and count[5].tolist() == [2, 0]
    gain = model._attenuation(truth.capacitance, truth.vref, 257, 0.6, 3)
    runs[1]["residue"][3] += 0.1 * truth.lsb_v * gain
    residuals, _ = model.weight_residuals(truth, runs)
    assert residuals[5, model.POLP] == pytest.approx(0.1, rel=0.01)
    assert residuals[4, model.POLP] == pytest.approx(0.1, rel=0.01)
    others = np.delete(residuals[:, model.POLP], [4, 5])
    assert np.nanmax(others) < 1e-6


def test_fit_finds_the_slope_that_joins_two_paths(case):
    # bit 7 made 0.5 % lighter at mid-scale than near full scale, both ways
    truth, switches, blocks = case
    lighter = 0.005 * 2 * 128 * 6.3e-15 / (640 * 6.3e-15 + 2 * 128 * 6.3e-15)
    for run in blocks["weights"]:
        if run["path"] in (257, 254):
            run["residue"][1] += lighter if run["path"] == 257 else -lighter
    parameters, fit = model.parameters_from_blocks(blocks)
    # 5 mV less on plate a at mid-scale than with bit 7 closing 0.3975 V
    # below the common mode
    assert parameters.precharge_slope == pytest.approx(-0.005 / 0.3975, rel=0.02)
    assert np.nanmax(fit["weight_residual_lsb"]) < 0.01


def test_fit_without_shared_polarity_has_no_slope(case):
    truth, _, _ = case
    netlist = model.ideal_parameters().capacitance
    flat = converter(precharge=truth.precharge, precharge_b=truth.precharge_b)
    plan = ((511, 253.5, 9), (511, 255.5, 9), (0, -253.5, 9), (0, -255.5, 9))
    blocks = synthetic_blocks(flat, netlist, plan)
    parameters, fit = model.parameters_from_blocks(blocks)
    assert parameters.precharge_slope == 0
    assert fit["mirrored"] == []
    # with nothing to ground the plates carry only their difference
    assert np.abs(parameters.precharge - parameters.precharge_b
                  - truth.precharge + truth.precharge_b).max() < 1e-6


def test_fit_with_one_polarity_mirrors_the_other(case):
    truth, _, _ = case
    plan = ((511, 253.5, 9), (511, 255.5, 9), (257, 0.0, 9), (257, 2.0, 9))
    _, fit = model.parameters_from_blocks(synthetic_blocks(truth, truth.capacitance, plan))
    assert fit["mirrored"] == ["bit 7 polp"]
    assert fit["runs"][7] == [0, 4]
    assert np.isnan(fit["weight_residual_lsb"][7][model.POLP])


def test_precharge_slope_moves_bit7_with_input():
    # bit 7 closes onto N 0.2 V below the common mode at +0.4 V of input
    parameters = converter(precharge_slope=0.01)
    residues, _ = model.forced(parameters, 511, 0.8, 0.4)
    flat, _ = model.forced(model.ideal_parameters(), 511, 0.8, 0.4)
    charge = 2 * 128 * 6.3e-15 * 0.01 * -0.2
    assert residues[1][0] - flat[1][0] == pytest.approx(-charge / (640 + 256) / 6.3e-15,
                                                         rel=1e-6)


def test_offset_between_common_modes():
    parameters = converter(offset_common_mode=(0.60, 0.58), offset=(1e-3, 2e-3))
    assert model.comparator_offset(parameters, 0.59) == pytest.approx(1.5e-3)


# ------------------------------------------------------------------------------
# Garbled and missing parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("section", ["vref", "capacitance", "weights", "offset", "noise",
                                     "sampling", "temp_c"])
def test_missing_section_fails(case, section):
    blocks = copy.deepcopy(case[2])
    del blocks[section]
    with pytest.raises(model.ModelError):
        model.parameters_from_blocks(blocks)


@pytest.mark.parametrize("garble", [
    lambda blocks: blocks["capacitance"]["matrix"][0].__setitem__(3, "x"),
    lambda blocks: blocks["capacitance"]["matrix"][0].__setitem__(3, float("nan")),
    lambda blocks: blocks["capacitance"]["matrix"][0].__setitem__(3, 1e-12),
    lambda blocks: blocks["capacitance"]["matrix"].pop(),
    lambda blocks: blocks["capacitance"]["nets"].reverse(),
    lambda blocks: blocks["weights"].append(blocks["weights"][0]),
    lambda blocks: blocks.__setitem__("weights", blocks["weights"][4:]),
    lambda blocks: blocks["weights"][4].__setitem__("path", 512),
    lambda blocks: blocks["weights"][4].pop("path"),
    lambda blocks: blocks["weights"][4]["residue"].pop(),
    lambda blocks: blocks["weights"][0]["residue"].extend([0.0]),
    lambda blocks: [blocks["weights"][1][name].pop() for name in ("residue", "common_mode")],
    lambda blocks: blocks["weights"][3].__setitem__("residue", [0.1]),
    lambda blocks: blocks["weights"][0]["residue"].pop(),
    lambda blocks: blocks["weights"][1].__setitem__("residue", blocks["weights"][0]["residue"]),
    lambda blocks: blocks["offset"]["first"].pop("offset_v"),
    lambda blocks: blocks["offset"].__setitem__("last", "0.5 mV"),
    lambda blocks: blocks["noise"].pop("comparator_rms_v"),
    lambda blocks: blocks["noise"].__setitem__("comparator_rms_v", -1e-3),
    lambda blocks: blocks["sampling"].pop("gain"),
    lambda blocks: blocks.__setitem__("vref", "one volt"),
    lambda blocks: blocks.__setitem__("vref", 0),
])
def test_garbled_blocks_fail(case, garble):
    blocks = copy.deepcopy(case[2])
    garble(blocks)
    with pytest.raises(model.ModelError):
        model.parameters_from_blocks(blocks)


def test_bit_without_capacitance_fails():
    matrix = model.ideal_parameters().capacitance.copy()
    matrix[2 + 3, 2 + 8 + 3] = matrix[2 + 8 + 3, 2 + 3] = 0
    with pytest.raises(model.ModelError):
        converter(capacitance=matrix)


def test_nonfinite_input_fails():
    with pytest.raises(model.ModelError):
        model.convert(model.ideal_parameters(), [0.1, float("nan")])


# ------------------------------------------------------------------------------
# Log of the fit
# ------------------------------------------------------------------------------

def test_describe_prints_both_polarities(case, capsys):
    _, _, blocks = case
    parameters, fit = model.parameters_from_blocks(blocks)
    bench._describe(parameters, fit)
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    weights = np.array(fit["weight_lsb"])
    assert float(figures["bit7_asymmetry_lsb"]) == pytest.approx(
        weights[7, model.POLP] - weights[7, model.POLN], abs=1e-5)
    assert float(figures["weight_residual_max_lsb"]) < 1e-4
    bit7 = next(line for line in lines if line.startswith("bit 7:"))
    assert "polp" in bit7 and "poln" in bit7 and "over 2 runs" in bit7 and "over 3 runs" in bit7
    assert not any("other polarity" in line for line in lines)
