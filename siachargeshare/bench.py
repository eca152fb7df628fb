# ------------------------------------------------------------------------------
# bench.py     model and agreement command benches
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess
import sys

import numpy as np

from siachargeshare import blocks, measure, model, post

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _seed():
    seed = os.environ.get("SIGNOFF_SEED", "")
    return int(seed) if seed else 0


def _describe(parameters, fit):
    """The block parameters, as lines without an equals sign, then the fit's figures."""
    first, last = parameters.offset
    print(f"comparator offset {first * 1e3:+.3f} mV at {parameters.offset_common_mode[0]:.3f} V, "
          f"{last * 1e3:+.3f} mV at {parameters.offset_common_mode[1]:.3f} V common mode")
    print(f"comparator noise {parameters.comparator_noise_v * 1e6:.1f} uV rms "
          "(estimate from .noise at the start of regeneration)")
    print(f"kT/C noise {model.ktc_noise_v(parameters) * 1e6:.1f} uV rms differential")
    switches = " ".join(f"{value * 1e15:.1f}" for value in reversed(fit["switch_capacitance_f"]))
    lowest = fit["fitted_lowest"]
    print(f"switch capacitance of bits 7 to 0: {switches} fF a plate; bits 7 to {lowest} "
          f"fitted, bits {lowest - 1} to 0 at bit {lowest}'s share a unit")
    print(f"precharge slope {parameters.precharge_slope * 1e3:+.3f} mV a volt of the joined node"
          + (f"; {', '.join(fit['mirrored'])} from the other polarity" if fit["mirrored"] else ""))

    weights = np.array(fit["weight_lsb"])
    residuals = np.array(fit["weight_residual_lsb"])
    runs = np.array(fit["runs"])
    for bit in range(model.ARRAY_BITS - 1, -1, -1):
        sides = []
        for side, name in ((model.POLP, "polp"), (model.POLN, "poln")):
            residual = "no run" if runs[bit, side] == 0 else \
                f"residual {residuals[bit, side]:.4f} LSB over {runs[bit, side]} " \
                f"run{'s' if runs[bit, side] > 1 else ''}"
            sides.append(f"{name} {weights[bit, side]:.4f} LSB, precharge "
                         f"{parameters.precharge[bit, side]:.5f} V, {residual}")
        attenuation = fit["attenuation_residual"][bit]
        fitted = "" if np.isnan(attenuation) else f"; attenuation within {attenuation * 1e6:.0f} ppm"
        print(f"bit {bit}: {'; '.join(sides)}{fitted}")

    _print("bit7_asymmetry_lsb", weights[7, model.POLP] - weights[7, model.POLN])
    _print("weight_residual_max_lsb", float(np.nanmax(residuals)))


def _parameters(folder):
    results = blocks.simulate(folder)
    (folder / "blocks.json").write_text(json.dumps(results, indent=1))
    parameters, fit = model.parameters_from_blocks(results)
    _describe(parameters, fit)
    return parameters


# ------------------------------------------------------------------------------
# model: sine record and static transfer at one corner and sample
# ------------------------------------------------------------------------------

def model_bench():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR"))
    parameters = _parameters(folder)

    codes, signal_bin = model.sine_codes(parameters, seed=1 + _seed())
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d")
    static = model.transfer(parameters)
    np.savetxt(folder / "transfer.txt",
               np.column_stack([np.arange(1, 512), static.thresholds_v,
                                np.append(static.dnl_lsb, np.nan), static.inl_lsb]),
               header="code threshold_v dnl_lsb inl_lsb", fmt="%.9g")

    worst = int(np.argmax(np.abs(static.dnl_lsb)))
    print(f"largest DNL at code {worst + 1}, largest INL at code "
          f"{int(np.argmax(np.abs(static.inl_lsb))) + 1}")
    _print("sndr_db", measure.sndr_db(codes, signal_bin))
    _print("dnl_max_lsb", float(np.abs(static.dnl_lsb).max()))
    _print("inl_max_lsb", float(np.abs(static.inl_lsb).max()))
    _print("missing_codes", static.missing_codes)
    _print("lsb_mv", static.lsb_v * 1e3)


# ------------------------------------------------------------------------------
# agreement: dc8 on transistors and in the model
# ------------------------------------------------------------------------------

def _expand(text):
    """A deck's text with $ROOT filled in and the bench fixture placed inline.

    signoff fills in $ROOT for its own decks, and ngspice would not expand
    it in the d_cosim model's path.
    """
    fixture = f".include {ROOT}/benches/fixture.spice"
    text = text.replace("$ROOT", str(ROOT))
    return text.replace(fixture, (ROOT / "benches" / "fixture.spice").read_text()
                        .replace("$ROOT", str(ROOT)))


def _dc8_deck(folder):
    """benches/dc8.sp with this run's header and cells."""
    lines = (ROOT / "benches" / "dc8.sp").read_text().splitlines()
    body = _expand("\n".join(lines[1:]))
    if "$ROOT" in body or any(line.startswith(".include") and "fixture.spice" in line
                              for line in body.splitlines()):
        raise measure.MeasureError("dc8.sp includes a file that the agreement bench can't place")
    deck = folder / "dc8.sp"
    deck.write_text(f"{lines[0]}\n"
                    f".include {blocks.environment('SIGNOFF_HEADER')}\n"
                    f".include {blocks.environment('SIGNOFF_NETLIST')}\n"
                    f"{body}\n")
    return deck


def agreement_bench():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR"))
    vdd = float(blocks.environment("SIGNOFF_VDD"))
    blocks.run_deck(_dc8_deck(folder), folder)
    record = measure.read_wrdata(folder / "dc8.txt")
    inputs, codes = post.dc8_codes(record, vdd)

    parameters = _parameters(folder)
    predicted = model.convert(parameters, inputs)
    for volts, code, guess in zip(inputs, codes, predicted):
        print(f"input {volts:+.4f} V: transistors {code:3d}, model {guess:3d}")
    _print("code_error_lsb", float(np.abs(predicted - codes).max()))

    # the model's own figures at this corner, which no row holds
    codes, signal_bin = model.sine_codes(parameters, seed=1)
    static = model.transfer(parameters)
    _print("model_sndr_db", measure.sndr_db(codes, signal_bin))
    _print("model_dnl_max_lsb", float(np.abs(static.dnl_lsb).max()))
    _print("model_inl_max_lsb", float(np.abs(static.inl_lsb).max()))


BENCHES = {"model": model_bench, "agreement": agreement_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m siachargeshare.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except (measure.MeasureError, model.ModelError, blocks.BlockError, OSError,
            subprocess.SubprocessError) as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
