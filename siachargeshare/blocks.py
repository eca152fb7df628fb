# ------------------------------------------------------------------------------
# blocks.py     block simulations that set the converter model
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from siachargeshare import measure

DECKS        = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model"
TCLK         = 1 / 60e6
DECISIONS    = 9
PLATE_NETS   = ("p", "n", *(f"a{bit}" for bit in range(8)), *(f"b{bit}" for bit in range(8)))

# code path, input in LSB and decisions reached of each weights run, one
# transient each. At mid-scale, where the largest DNL falls, the path of
# code 257 runs as a pair 2 LSB apart for the attenuation, and that of code
# 254 once, so that every bit is shared onto P and onto N. Bit 7's charge
# depends on the voltage it closes onto, so one run of each polarity near
# full scale shares bit 7 alone and stops at the decision after it.
WEIGHT_RUNS = ((257, 0.0, 9), (257, 2.0, 9), (254, -2.0, 9),
               (511, 254.5, 2), (0, -254.5, 2))

READ_BEFORE_EDGE = 100e-12     # before the strobe's crossing, 50 ps before its 100 ps edge
HOLD_DELAY       = 0.5 * TCLK  # sampled value read at the first decision
FIRST_FRAME      = 12 * TCLK   # starts from the operating point, not fitted
OFFSET_GAP       = 50e-6       # widest bracket that a trip point may be given from
LOGIC_MARGIN     = 0.1         # of vdd, for a decision to count as resolved

NOISE_KIND     = "estimate from .noise at the start of regeneration"
NOISE_BAND_LOW = 1e3

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODEL  = "cap_cmim"

# ngspice reports a failed command in its log and still exits 0
SPICE_ERROR = re.compile(r"^\s*error\b|\berror:|failed!|timestep too small|aborted"
                         r"|not available|no such (vector|variable|plot)"
                         r"|cannot open|failed to load", re.IGNORECASE)
PRINTED     = re.compile(r"^(@\S+)\s+=\s+(\S+)\s*$")
MARKER      = re.compile(r"\{\{(\w+)\}\}")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}



class BlockError(measure.MeasureError):
    """A block simulation that failed or left nothing that can be read."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value such as 4.3e-15, 2.1f or 3meg, in plain units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise measure.MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _logical_lines(text):
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, every line split into fields."""
    lines = _logical_lines(text)
    heads = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise measure.MeasureError(f"the netlist holds {len(heads)} subcircuits {name}, not one")
    ports = [field for field in lines[heads[0]].split()[2:] if "=" not in field]
    body = []
    for line in lines[heads[0] + 1:]:
        fields = line.split()
        if fields[0] == ".ends":
            return ports, body
        if fields[0].startswith("."):
            raise measure.MeasureError(f"subcircuit {name}: '{line.strip()}' is not an element")
        body.append(fields)
    raise measure.MeasureError(f"subcircuit {name} has no .ends")


def devices(text, name):
    """Elements of a subcircuit as (instance, nodes, kind, value).

    kind is 'c' for a plain capacitor (value in farads), 'mim' for cap_cmim
    and 'mos' for the kit's lv MOS subcircuits (value None). Any other element
    or a repeated instance name is an error.
    """
    _, body = subcircuit(text, name)
    found = []
    seen = set()
    for fields in body:
        instance = fields[0]
        if instance in seen:
            raise measure.MeasureError(f"subcircuit {name}: instance {instance} appears twice")
        seen.add(instance)
        plain = [field for field in fields if "=" not in field]
        if instance.startswith("c") and len(plain) == 4:
            found.append((instance, tuple(plain[1:3]), "c", spice_number(plain[3])))
        elif instance.startswith("x") and plain[-1] == MIM_MODEL and len(plain) == 4:
            found.append((instance, tuple(plain[1:3]), "mim", None))
        elif instance.startswith("x") and plain[-1] in MOS_MODELS and len(plain) == 6:
            found.append((instance, tuple(plain[1:5]), "mos", None))
        else:
            raise measure.MeasureError(f"subcircuit {name}: no capacitance is known for "
                                       f"'{' '.join(fields)}'")
    return found


def capacitance_matrix(elements, mim_values, nets=PLATE_NETS):
    """Capacitance among the listed nets, and from each to every other net.

    elements come from devices(); mim_values maps each cap_cmim instance to
    its simulated capacitance. C[i][j] (i != j) is the capacitance between
    nets i and j, and C[i][i] the capacitance from net i to all nets outside
    the list. MOS devices are left out.
    """
    index = {net: number for number, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    mims = {instance for instance, _, kind, _ in elements if kind == "mim"}
    if mims != set(mim_values):
        missing = sorted(mims ^ set(mim_values))
        raise measure.MeasureError(f"cap_cmim instances and simulated values differ: "
                                   f"{', '.join(missing[:5])}")
    touched = set()
    for instance, nodes, kind, value in elements:
        if kind == "mos":
            continue
        if kind == "mim":
            value = mim_values[instance]
        if not np.isfinite(value) or value < 0:
            raise measure.MeasureError(f"{instance} has capacitance {value}")
        first, second = (index.get(node) for node in nodes)
        touched.update(node for node in nodes if node in index)
        if first is not None and second is not None:
            if first != second:
                matrix[first, second] += value
                matrix[second, first] += value
        elif first is not None:
            matrix[first, first] += value
        elif second is not None:
            matrix[second, second] += value
    absent = [net for net in nets if net not in touched]
    if absent:
        raise measure.MeasureError(f"no capacitor reaches net {', '.join(absent)}")
    return matrix


# ------------------------------------------------------------------------------
# Corner and decks
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise measure.MeasureError(f"{name} is not set; run this from a signoff command bench")
    return value


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{name} is not a number ({text!r})") from None
    if not np.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite ({text!r})")
    return value


def corner():
    """The corner and sample that signoff has set for this command."""
    seed = environment("SIGNOFF_SEED").strip()
    setting = {
        "folder":  pathlib.Path(environment("SIGNOFF_DIR")),
        "header":  pathlib.Path(environment("SIGNOFF_HEADER")),
        "netlist": pathlib.Path(environment("SIGNOFF_NETLIST")),
        "corner":  environment("SIGNOFF_CORNER"),
        "seed":    int(seed) if seed else None,
    }
    for key, name in (("vdd", "SIGNOFF_VDD"), ("vref", "SIGNOFF_VREF"), ("vcm", "SIGNOFF_VCM"),
                      ("temp_c", "SIGNOFF_TEMP")):
        setting[key] = _number(environment(name), name)
    return setting


def fill(template, values):
    """The template with every {{key}} replaced; unknown or unused keys are errors."""
    text = template
    for key, value in values.items():
        marker = "{{" + key + "}}"
        if marker not in text:
            raise measure.MeasureError(f"the deck has no {marker}")
        text = text.replace(marker, str(value))
    left = sorted(set(MARKER.findall(text)))
    if left:
        raise measure.MeasureError(f"the deck still holds {', '.join(left)}")
    return text


def check_log(text, deck):
    """Values that the deck printed, once the log shows no ngspice error."""
    bad = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if bad:
        raise measure.MeasureError(f"{deck}: ngspice reports '{bad[0]}'")
    lines = text.strip().splitlines()
    if not lines or not re.match(r"ngspice-\S+ done", lines[-1].strip()):
        raise measure.MeasureError(f"{deck}: the log stops before ngspice's last line")
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, value = match.group(1).lower(), _number(match.group(2), match.group(1))
        if printed.setdefault(name, value) != value:
            raise measure.MeasureError(f"{deck}: {name} printed as {printed[name]} and {value}")
    return printed


def read_log(path):
    """Values that a deck printed, from its ngspice log."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    return check_log(text, pathlib.Path(path).name)


def run_deck(deck, folder):
    """Run one deck with ngspice in folder.

    Returns the values it printed and the CPU seconds it took. The log goes
    beside the deck. A non-zero exit, an error in the log or a log cut short
    raises BlockError.
    """
    deck, folder = pathlib.Path(deck), pathlib.Path(folder)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        except OSError as error:
            raise BlockError(f"ngspice cannot be started: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise BlockError(f"{deck.name}: ngspice exits with {result.returncode}, see {log.name}")
    try:
        printed = read_log(log)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None
    return printed, cpu


def _model_deck(setting, netlist_text, name, template, values, runs):
    """Fill one template of benches/model, run it, and log its CPU time in runs."""
    template_path = DECKS / template
    try:
        text = template_path.read_text()
    except OSError as error:
        raise BlockError(f"{template_path}: {error.strerror}") from None
    deck = setting["folder"] / f"model_{name}.sp"
    deck.write_text(fill(text, {"header": setting["header"], "netlist": setting["netlist"],
                                "draws": draw_probes(text, netlist_text), **values}))
    printed, cpu = run_deck(deck, setting["folder"])
    runs[name] = {"cpu_s": round(cpu, 2), "ok": True}
    return printed


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

def block_instances(deck_text):
    """Instance and model of each subcircuit instance that opens a model deck.

    The blocks are the unbroken run of X lines after the netlist include.
    """
    marker = ".include {{netlist}}"
    if marker not in deck_text:
        raise measure.MeasureError(f"the deck has no '{marker}'")
    found = []
    for line in _logical_lines(deck_text.split(marker, 1)[1]):
        fields = [field for field in line.split() if "=" not in field]
        if not fields[0].startswith("x"):
            break
        found.append((fields[0], fields[-1]))
    if not found:
        raise measure.MeasureError("the deck opens with no block")
    return found


def draw_probes(deck_text, netlist_text):
    """print lines for the mismatch draw of every block that opens the deck.

    Each MOS device prints its threshold shift and each cap_cmim its
    capacitance, in the blocks themselves and one level down in the cells.
    """
    lines = []

    def probe(path, model):
        if model == MIM_MODEL:
            lines.append(f"print @c.{path}.c1[capacitance]")
        elif model in MOS_MODELS:
            lines.append(f"print @n.{path}.n{model}[delvto]")

    for instance, model in block_instances(deck_text):
        if model in (MIM_MODEL, *MOS_MODELS, "cparasitic"):
            probe(instance, model)
            continue
        _, body = subcircuit(netlist_text, model)
        for fields in body:
            plain = [field for field in fields if "=" not in field]
            if plain[0].startswith("x"):
                probe(f"{instance}.{plain[0]}", plain[-1])
    return "\n".join(lines)


def compare_draws(printed):
    """The same instance parameter must print the same value in every deck."""
    seen = {}
    for deck, values in printed.items():
        for name, value in values.items():
            if name in seen and seen[name][1] != value:
                raise measure.MeasureError(f"{name} is {seen[name][1]!r} in {seen[name][0]} and "
                                           f"{value!r} in {deck}: the decks differ in mismatch")
            seen.setdefault(name, (deck, value))
    return len(seen)


# ------------------------------------------------------------------------------
# Deck results
# ------------------------------------------------------------------------------

def mim_values(printed, elements, instance="xdac"):
    """Simulated capacitance of every cap_cmim of the cdac, from the printed values."""
    values = {}
    for device, _, kind, _ in elements:
        if kind != "mim":
            continue
        key = f"@c.{instance}.{device}.c1[capacitance]"
        if key not in printed:
            raise measure.MeasureError(f"the capacitance deck printed no value for {device}")
        if printed[key] <= 0:
            raise measure.MeasureError(f"{device} simulates at {printed[key]} F")
        values[device] = printed[key]
    return values


def weights_run(path, vdd, strobes=DECISIONS):
    """Residue, common mode and decision before each strobe of one weights run.

    P - N and (P + N)/2 are read just before each rising strobe, the decision
    just before each falling one, where the logic registers it. The run
    stops once its last strobe has risen, so the last decision is not read.
    """
    record = measure.read_wrdata(path)
    for column in ("v(p)", "v(n)", "v(decision)", "v(cmp_clk)", "v(sinp)", "v(sinn)"):
        if column not in record:
            raise measure.MeasureError(f"{path}: no column {column}")
    time = record["time"]
    rises = measure.crossings(time, record["v(cmp_clk)"], vdd / 2, True)
    falls = measure.crossings(time, record["v(cmp_clk)"], vdd / 2, False)
    if rises.size != strobes or falls.size != strobes - 1:
        raise measure.MeasureError(f"{path}: {rises.size} rising and {falls.size} falling strobe "
                                   f"edges, the run makes {strobes} and {strobes - 1}")
    if np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise measure.MeasureError(f"{path}: the strobe edges do not alternate")

    before = rises - READ_BEFORE_EDGE
    residue = np.interp(before, time, record["v(p)"] - record["v(n)"])
    common = np.interp(before, time, (record["v(p)"] + record["v(n)"]) / 2)
    latch = np.interp(falls - READ_BEFORE_EDGE, time, record["v(decision)"])
    unclear = (latch > LOGIC_MARGIN * vdd) & (latch < (1 - LOGIC_MARGIN) * vdd)
    if unclear.any():
        bit = 8 - int(np.flatnonzero(unclear)[0])
        raise measure.MeasureError(f"{path}: decision b{bit} is unresolved "
                                   f"({latch[unclear][0]:.3f} V) when it is registered")
    input_v = record["v(sinp)"] - record["v(sinn)"]
    if np.ptp(input_v) > 1e-9:
        raise measure.MeasureError(f"{path}: the input source is not constant")
    return {"vd": float(input_v[0]),
            "residue": residue.tolist(),
            "common_mode": common.tolist(),
            "decision": [int(value > vdd / 2) for value in latch]}


def trip_points(path):
    """Offset of the first (b8) and last (b0) decision, by the offset bench's rules."""
    steps = measure.read_table(path)
    try:
        found = measure.trip_points(steps, largest_gap=OFFSET_GAP)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return {name: {"common_mode_v": point.common_mode_v, "offset_v": point.offset_v}
            for name, point in found.items()}


def _one_row(path, names):
    """The named columns of a table that its deck writes as one row."""
    table = measure.read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = {table[name].size for name in names}
    if rows != {1}:
        raise measure.MeasureError(f"{path}: {max(rows)} rows, the deck writes one")
    return {name: float(table[name][0]) for name in names}


def noise_bias(path):
    """Comparator state at the start of regeneration, from the bias transient."""
    bias = _one_row(path, ("common_mode", "edge", "start", "integration", "p", "n", "clock",
                           "xn", "xp", "son", "sop", "tail"))
    if not 0 < bias["integration"] < TCLK / 2:
        raise measure.MeasureError(f"{path}: integration time {bias['integration']:.3g} s is "
                                   "outside the evaluation half cycle")
    return bias


def noise_estimate(bias, path):
    """Input-referred comparator noise over the integration bandwidth."""
    row = _one_row(path, ("tail", "clock", "rms", "output_rms"))
    if row["rms"] <= 0:
        raise measure.MeasureError(f"{path}: noise of {row['rms']} V rms")
    return {"comparator_rms_v": row["rms"], "kind": NOISE_KIND,
            "common_mode_v": bias["common_mode"], "integration_time_s": bias["integration"],
            "band_hz": [NOISE_BAND_LOW, 1 / (2 * bias["integration"])],
            "output_rms_v": row["output_rms"],
            "tail_transient_v": bias["tail"], "tail_held_v": row["tail"]}


def sampling_fit(path, vdd):
    """Sampled P - N error against the source, fitted as the bootstrap bench does."""
    record = measure.read_wrdata(path)
    for column in ("v(track)", "v(sinp)", "v(sinn)", "v(p)", "v(n)"):
        if column not in record:
            raise measure.MeasureError(f"{path}: no column {column}")
    try:
        sampled = measure.sampled_error(record["time"], record["v(track)"],
                                        record["v(sinp)"] - record["v(sinn)"],
                                        record["v(p)"] - record["v(n)"], vdd,
                                        FIRST_FRAME, HOLD_DELAY)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None

    # the model takes the terms alone, so their columns in V and V/ns must
    # also stand apart as they are
    inputs, slopes = sampled.inputs, sampled.slopes * 1e-9
    columns = np.column_stack([np.ones_like(inputs), inputs, inputs ** 3, slopes,
                               inputs ** 2 * slopes])
    singular = np.linalg.svd(columns, compute_uv=False)
    if singular[0] / singular[-1] > 1e4:
        raise measure.MeasureError(f"{path}: the samples do not spread over input level and slope")
    return {**sampled.terms, "residual_v": sampled.residual_v,
            "samples": int(sampled.instants.size)}


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

def simulate(folder=None):
    """Run every model deck at the corner and sample of this command.

    The decks and their outputs go to folder, by default $SIGNOFF_DIR.
    """
    setting = corner()
    if folder is not None:
        setting["folder"] = pathlib.Path(folder)
    folder = setting["folder"]
    try:
        netlist = setting["netlist"].read_text()
    except OSError as error:
        raise measure.MeasureError(f"{setting['netlist']}: {error.strerror}") from None
    runs, printed = {}, {}

    # capacitance
    elements = devices(netlist, "cdac")
    printed["capacitance"] = _model_deck(setting, netlist, "capacitance", "capacitance.sp", {},
                                      runs)
    matrix = capacitance_matrix(elements, mim_values(printed["capacitance"], elements))

    # weights
    weights = []
    for number, (code, input_lsb, strobes) in enumerate(WEIGHT_RUNS):
        name = f"weights_{number}"
        output = f"model_{name}.txt"
        printed[name] = _model_deck(setting, netlist, name, "weights.sp",
                                 {"code": code, "input_lsb": input_lsb, "strobes": strobes,
                                  "output": output}, runs)
        weights.append({"path": code, **weights_run(folder / output, setting["vdd"], strobes)})
    first = float(np.mean([run["common_mode"][0] for run in weights]))
    last = float(np.mean([run["common_mode"][-1] for run in weights
                          if len(run["common_mode"]) == DECISIONS]))

    # offset
    printed["offset"] = _model_deck(setting, netlist, "offset", "offset.sp",
                                 {"common_first": f"{first:.6f}", "common_last": f"{last:.6f}",
                                  "output": "model_offset.txt"}, runs)
    offset = trip_points(folder / "model_offset.txt")

    # noise
    printed["noise_bias"] = _model_deck(setting, netlist, "noise_bias", "noise_bias.sp",
                                     {"common": f"{first:.6f}", "output": "model_noise_bias.txt"},
                                     runs)
    bias = noise_bias(folder / "model_noise_bias.txt")
    held = {name: f"{bias[name]:.6g}" for name in ("p", "n", "xn", "xp", "son", "sop")}
    printed["noise"] = _model_deck(setting, netlist, "noise", "noise.sp",
                                {**held, "band_low": NOISE_BAND_LOW,
                                 "band_high": f"{1 / (2 * bias['integration']):.6g}",
                                 "output": "model_noise.txt"}, runs)
    noise = noise_estimate(bias, folder / "model_noise.txt")

    # sampling
    printed["sampling"] = _model_deck(setting, netlist, "sampling", "sampling.sp",
                                   {"output": "model_sampling.txt"}, runs)
    sampling = sampling_fit(folder / "model_sampling.txt", setting["vdd"])

    probes = compare_draws(printed)
    return {
        "corner": setting["corner"], "seed": setting["seed"], "vdd": setting["vdd"],
        "vref": setting["vref"], "vcm": setting["vcm"], "temp_c": setting["temp_c"],
        "capacitance": {"nets": list(PLATE_NETS), "matrix": matrix.tolist()},
        "weights": weights,
        "offset": offset,
        "noise": noise,
        "sampling": sampling,
        "runs": runs,
        "draws_compared": probes,
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m siachargeshare.blocks OUTPUT.json", file=sys.stderr)
        return 2
    try:
        blocks = simulate()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments[0]).write_text(json.dumps(blocks, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
