#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py     sizing tables swept from the SG13G2 models
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


# ===========================================================================
#  Corners and sweep settings
# ===========================================================================

class Corner(NamedTuple):
    mos: str
    passive: str
    vdd: float
    temp: float


CORNERS = {
    "typical": Corner("tt", "typ", 1.20,  27.0),
    "slow":    Corner("ss", "wcs", 1.08, -20.0),
    "fast":    Corner("ff", "bcs", 1.32,  85.0),
}

STEP            = 0.025
GMID_LENGTHS    = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0)
GMID_FINGERS    = 10
GMID_VDS        = 0.6
GMID_VGS_START  = 0.2
GMID_DENSE      = (8.0, 25.0)

SWITCH_LENGTHS  = (0.13, 0.5, 1.0, 2.0, 4.0, 10.0)
SWITCH_PMOS_L   = 0.13
SWITCH_WIDTH    = 1.0
SWITCH_DELTA    = 0.5e-3
SIGNAL_LOW      = 0.45
SIGNAL_HIGH     = 0.75

INVERTER_WN     = 0.5
INVERTER_WP     = 1.0
INVERTER_L      = 0.13

PARALLEL_RUNS   = 2
RUN_TIMEOUT     = 600

# ngspice carries on after many errors and still exits with 0, so any line
# that matches is taken as a failed run.
FAILURE_PATTERN = re.compile(
    r"\berror\b|timestep too small|no convergence|singular matrix|aborted|"
    r"\bfatal\b|can't find|cannot find|not found|unknown",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ===========================================================================
#  ngspice runs
# ===========================================================================

def kit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"no IHP SG13G2 ngspice set-up under {kit}")
    return kit


def library_lines(corner):
    models = kit_path() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.mos}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.passive}",
        f".lib {models / 'cornerRES.lib'} res_{corner.passive}",
        f".temp {corner.temp:g}",
    ]


def run_ngspice(folder, name, deck):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_path() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    deck_file = folder / f"{name}.cir"
    deck_file.write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_file.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_file}: no result after {RUN_TIMEOUT} s") from None

    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    failures = [line for line in lines if FAILURE_PATTERN.search(line)]
    if result.returncode < 0:
        failures.append(f"ngspice stopped by signal {-result.returncode}")
    if result.returncode != 0 or failures:
        shown = "\n  ".join(failures[:10] or lines[-5:] or ["(no output)"])
        raise SimulationError(
            f"{deck_file}: ngspice exit code {result.returncode}\n  {shown}")
    return log


def read_wrdata(path, names, points):
    if not path.is_file():
        raise SimulationError(f"{path}: not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")

    header = lines[0].split()
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise SimulationError(f"{path}: unexpected columns {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot parse '{line}'") from None
        if len(values) != len(names) + 1:
            raise SimulationError(f"{path}:{number}: {len(values)} fields in '{line}'")
        rows.append(values)

    data = np.array(rows)
    if data.shape[0] != points:
        raise SimulationError(f"{path}: {data.shape[0]} points, {points} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return data


def read_prints(log, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{source}: no single value printed for {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"{source}: cannot parse {name} = {found[0]}") from None
        if not math.isfinite(values[name]) or values[name] <= 0.0:
            raise SimulationError(f"{source}: {name} = {found[0]} is not a positive value")
    return values


def sweep_grid(start, stop):
    count = int(math.floor((stop - start) / STEP + 1e-6)) + 1
    return start + STEP * np.arange(count)


def sweep_command(source, grid):
    # Stop half a step past the last point, so rounding in the sweep can
    # neither drop it nor add one more.
    return f"dc {source} {grid[0]:.4f} {grid[-1] + STEP / 2:.4f} {STEP}"


def operating_vector(instance, device, quantity):
    return f"@n.{instance}.n{device}[{quantity}]"


def control_block(saves, analysis, output, vectors):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=8"]
    lines += [f"save {vector}" for vector in saves]
    lines += [analysis, f"wrdata {output} " + " ".join(vectors), ".endc", ".end"]
    return lines


def check_grid(data, grid, source):
    if np.max(np.abs(data[:, 0] - grid)) > 1e-6:
        raise SimulationError(f"{source}: sweep points differ from the planned grid")


# ===========================================================================
#  Table 1: gm/ID
# ===========================================================================

GMID_QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")


def gmid_devices():
    devices = []
    for index, length in enumerate(GMID_LENGTHS):
        devices.append(("nmos", length, f"xn{index}", "sg13_lv_nmos"))
        devices.append(("pmos", length, f"xp{index}", "sg13_lv_pmos"))
    return devices


def gmid_deck(name, corner, grid):
    width = GMID_FINGERS * 1.0
    lines = [f"gm/ID sweep at the {name} corner", *library_lines(corner), ""]

    # NMOS gate and PMOS source follow the sweep
    lines += ["vsweep lev 0 dc 0", f"vdn dn 0 dc {GMID_VDS}", f"vdp lev dp dc {GMID_VDS}", ""]

    for _, length, instance, device in gmid_devices():
        if device.endswith("nmos"):
            nodes = "dn lev 0 0"
        else:
            nodes = "dp 0 lev lev"
        lines.append(f"{instance} {nodes} {device} w={width:g}u l={length:g}u ng={GMID_FINGERS}")
    lines.append("")

    vectors = [operating_vector(instance, device, quantity)
               for _, _, instance, device in gmid_devices()
               for quantity in GMID_QUANTITIES]
    lines += control_block(vectors, sweep_command("vsweep", grid), "gmid.txt", vectors)
    return "\n".join(lines) + "\n", vectors


def gmid_run(name, corner, folder):
    grid = sweep_grid(GMID_VGS_START, corner.vdd)
    deck, vectors = gmid_deck(name, corner, grid)
    run_ngspice(folder, "gmid", deck)
    data = read_wrdata(folder / "gmid.txt", vectors, len(grid))
    check_grid(data, grid, folder / "gmid.txt")

    width = GMID_FINGERS * 1.0
    rows = []
    column = 1
    for kind, length, _, _ in gmid_devices():
        block = {quantity: data[:, column + offset]
                 for offset, quantity in enumerate(GMID_QUANTITIES)}
        column += len(GMID_QUANTITIES)

        # The model reports PMOS values as positive magnitudes, like NMOS
        current = block["ids"]
        gm = block["gm"]
        gds = block["gds"]
        gate = block["cgg"] + block["cgsol"] + block["cgdol"]
        for label, values in (("current", current), ("gm", gm), ("gds", gds),
                              ("gate capacitance", gate)):
            if np.any(values <= 0.0):
                raise SimulationError(f"{folder}: {kind} L={length:g} has a {label} "
                                      "that is not positive")

        gm_id = gm / current
        for index, vgs in enumerate(grid):
            rows.append({
                "corner": name, "device": kind, "l_um": length, "vgs_v": vgs,
                "gm_id_per_v": gm_id[index],
                "id_w_ua_um": current[index] / width * 1e6,
                "ft_ghz": gm[index] / (2 * math.pi * gate[index]) * 1e-9,
                "gm_gds": gm[index] / gds[index],
                "vth_v": block["vth"][index],
                "dense": GMID_DENSE[0] <= gm_id[index] <= GMID_DENSE[1],
                "index": index,
            })
    return rows


def thin_gmid(rows):
    # Keep 25 mV steps in moderate inversion, where the curve bends and most
    # devices are biased, and every second step elsewhere.
    return [row for row in rows if row["dense"] or row["index"] % 2 == 0]


# ===========================================================================
#  Table 2: switch on-resistance
# ===========================================================================

def switch_list():
    switches = [("nmos", length, None) for length in SWITCH_LENGTHS]
    switches.append(("pmos", None, SWITCH_PMOS_L))
    switches += [("tgate", length, SWITCH_PMOS_L) for length in SWITCH_LENGTHS]
    return switches


def switch_deck(name, corner, grid):
    lines = [f"Switch on-resistance at the {name} corner", *library_lines(corner), ""]
    lines += [f"vvdd vdd 0 dc {corner.vdd}", "vlevel lev 0 dc 0", ""]

    # Terminals sit 1 mV apart, centred on the level
    saves = []
    currents = []
    for index, (_, nmos_l, pmos_l) in enumerate(switch_list()):
        lines.append(f"vhigh{index} d{index} lev dc {SWITCH_DELTA}")
        lines.append(f"vlow{index} lev s{index} dc {SWITCH_DELTA}")
        if nmos_l is not None:
            lines.append(f"xn{index} d{index} vdd s{index} 0 sg13_lv_nmos "
                         f"w={SWITCH_WIDTH:g}u l={nmos_l:g}u ng=1")
            saves += [operating_vector(f"xn{index}", "sg13_lv_nmos", quantity)
                      for quantity in ("cjd", "cgdol")]
        if pmos_l is not None:
            lines.append(f"xp{index} d{index} 0 s{index} vdd sg13_lv_pmos "
                         f"w={SWITCH_WIDTH:g}u l={pmos_l:g}u ng=1")
            saves += [operating_vector(f"xp{index}", "sg13_lv_pmos", quantity)
                      for quantity in ("cjd", "cgdol")]
        currents.append(f"vlow{index}#branch")
        lines.append("")

    vectors = currents + saves
    lines += control_block(vectors, sweep_command("vlevel", grid), "switch.txt", vectors)
    return "\n".join(lines) + "\n", vectors


def switch_run(name, corner, folder):
    grid = sweep_grid(0.0, corner.vdd)
    deck, vectors = switch_deck(name, corner, grid)
    run_ngspice(folder, "switch", deck)
    data = read_wrdata(folder / "switch.txt", vectors, len(grid))
    check_grid(data, grid, folder / "switch.txt")
    column = {vector: data[:, index + 1] for index, vector in enumerate(vectors)}

    rows = []
    for index, (kind, nmos_l, pmos_l) in enumerate(switch_list()):
        if kind == "nmos":
            keep = grid <= SIGNAL_HIGH + 1e-6
        elif kind == "pmos":
            keep = grid >= SIGNAL_LOW - 1e-6
        else:
            keep = (grid >= SIGNAL_LOW - 1e-6) & (grid <= SIGNAL_HIGH + 1e-6)

        # The current leaves the switch into the low-side source
        current = -column[f"vlow{index}#branch"]
        junction = np.zeros_like(grid)
        overlap = np.zeros_like(grid)
        width = 0.0
        for length, instance, device in ((nmos_l, f"xn{index}", "sg13_lv_nmos"),
                                         (pmos_l, f"xp{index}", "sg13_lv_pmos")):
            if length is not None:
                junction += column[operating_vector(instance, device, "cjd")]
                overlap += column[operating_vector(instance, device, "cgdol")]
                width += SWITCH_WIDTH

        for point in np.flatnonzero(keep):
            if current[point] <= 0.0 or junction[point] <= 0.0 or overlap[point] <= 0.0:
                raise SimulationError(f"{folder}: {kind} switch {index} at "
                                      f"{grid[point]:.3f} V has no positive current "
                                      "or drain capacitance")
            resistance = 2 * SWITCH_DELTA / current[point]
            rows.append({
                "corner": name, "switch": kind,
                "l_n_um": nmos_l if nmos_l is not None else 0.0,
                "l_p_um": pmos_l if pmos_l is not None else 0.0,
                "w_total_um": width, "level_v": grid[point],
                "r_ohm": resistance, "r_ohm_um": resistance * width,
                "cj_ff_um": junction[point] / width * 1e15,
                "cov_ff_um": overlap[point] / width * 1e15,
            })
    return rows


# ===========================================================================
#  Table 3: inverter FO4 delay
# ===========================================================================

def inverter_deck(name, corner):
    vdd = corner.vdd
    half = vdd / 2
    lines = [f"Inverter FO4 delay at the {name} corner", *library_lines(corner), ""]

    lines += [
        ".subckt inv in out vdd vss",
        f"xp out in vdd vdd sg13_lv_pmos w={INVERTER_WP:g}u l={INVERTER_L:g}u ng=1",
        f"xn out in vss vss sg13_lv_nmos w={INVERTER_WN:g}u l={INVERTER_L:g}u ng=1",
        ".ends",
        "",
        f"vvdd vdd 0 dc {vdd}",
        f"vin in 0 pwl 0 0 0.3n 0 0.35n {vdd} 2.3n {vdd} 2.35n 0",
        "",
    ]

    # Two shaping stages, each with a fan-out of four
    lines.append("xshape0 in a0 vdd 0 inv")
    lines += [f"xload0_{k} a0 dummy0_{k} vdd 0 inv" for k in range(3)]
    lines.append("xshape1 a0 a vdd 0 inv")
    lines += [f"xload1_{k} a0 dummy1_{k} vdd 0 inv" for k in range(3)]
    lines += [f"xload2_{k} a dummy2_{k} vdd 0 inv" for k in range(3)]
    lines.append("")

    # Device under test, its four loads, and their own fan-out
    lines.append("xdut a b vdd 0 inv")
    for k in range(4):
        lines.append(f"xfanout{k} b c{k} vdd 0 inv")
        lines += [f"xsecond{k}_{j} c{k} e{k}_{j} vdd 0 inv" for j in range(4)]
    lines.append("")

    names = ("tphl", "tplh", "trise", "tfall")
    lines += [
        ".control",
        "set num_threads=1",
        "save v(a) v(b)",
        "tran 1p 4.3n 0 1p",
        f"meas tran tphl trig v(a) val={half} rise=1 targ v(b) val={half} fall=1",
        f"meas tran tplh trig v(a) val={half} fall=1 targ v(b) val={half} rise=1",
        f"meas tran trise trig v(b) val={0.1 * vdd} rise=1 targ v(b) val={0.9 * vdd} rise=1",
        f"meas tran tfall trig v(b) val={0.9 * vdd} fall=1 targ v(b) val={0.1 * vdd} fall=1",
        "print " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def inverter_run(name, corner, folder):
    deck, names = inverter_deck(name, corner)
    log = run_ngspice(folder, "fo4", deck)
    values = read_prints(log, names, folder / "fo4.log")
    return [{
        "corner": name, "vdd_v": corner.vdd, "temp_c": corner.temp,
        "tphl_ps": values["tphl"] * 1e12, "tplh_ps": values["tplh"] * 1e12,
        "delay_ps": (values["tphl"] + values["tplh"]) / 2 * 1e12,
        "rise_10_90_ps": values["trise"] * 1e12, "fall_90_10_ps": values["tfall"] * 1e12,
    }]


# ===========================================================================
#  CSV output
# ===========================================================================

TABLES = {
    "gm_id": {
        "run": gmid_run,
        "columns": ("corner", "device", "l_um", "vgs_v", "gm_id_per_v", "id_w_ua_um",
                    "ft_ghz", "gm_gds", "vth_v"),
        "title": ("gm/ID of sg13_lv_nmos and sg13_lv_pmos, W = "
                  f"{GMID_FINGERS} fingers of 1 um, |Vds| = {GMID_VDS} V, body at source, "
                  "vgs_v is |Vgs|"),
        "method": ("gm, gds, Cgg and vth are the model's operating-point values. "
                   "fT = gm / (2 pi Cgg), with Cgg including both overlap capacitances. "
                   f"Rows step by 50 mV where gm/ID is outside {GMID_DENSE[0]:g} to "
                   f"{GMID_DENSE[1]:g} /V."),
    },
    "switch_ron": {
        "run": switch_run,
        "columns": ("corner", "switch", "l_n_um", "l_p_um", "w_total_um", "level_v",
                    "r_ohm", "r_ohm_um", "cj_ff_um", "cov_ff_um"),
        "title": ("switch on-resistance of sg13_lv devices, one 1 um finger each, NMOS "
                  "gate at vdd, PMOS gate at 0 V, both terminals at level_v"),
        "method": ("r_ohm is 1 mV over the DC current with the terminals 0.5 mV either "
                   "side of the level, and r_ohm_um is r_ohm times w_total_um. "
                   "cj_ff_um (drain junction) and cov_ff_um (gate-drain overlap) are "
                   "operating-point values per um of w_total_um. "
                   "l = 0 marks an absent device."),
    },
    "inverter_fo4": {
        "run": inverter_run,
        "columns": ("corner", "vdd_v", "temp_c", "tphl_ps", "tplh_ps", "delay_ps",
                    "rise_10_90_ps", "fall_90_10_ps"),
        "title": (f"FO4 delay of a sg13_lv inverter, NMOS W {INVERTER_WN:g} um, PMOS W "
                  f"{INVERTER_WP:g} um, L {INVERTER_L:g} um"),
        "method": ("Transient with two FO4 shaping stages ahead and each load in turn "
                   "driving four inverters. delay_ps is the mean of the 50 % delays. "
                   "Edges are the output's own 10-90 % times."),
    },
}


def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def write_table(folder, name, rows):
    table = TABLES[name]
    if name == "gm_id":
        rows = thin_gmid(rows)
    lines = [f"# generated by tools/tables.py: {table['title']}",
             f"# {table['method']}",
             ",".join(table["columns"])]
    lines += [",".join(format_value(row[key]) for key in table["columns"]) for row in rows]

    target = folder / f"{name}.csv"
    partial = folder / f".{name}.csv.partial"
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, target)
    return target, len(rows)


# ===========================================================================
#  Main
# ===========================================================================

def main():
    parser = argparse.ArgumentParser(description="Sweep the SG13G2 models into sizing tables.")
    parser.add_argument("--output", type=Path, default=ROOT / "tables",
                        help="folder for the CSV files (default: tables/)")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS),
                        help="corners to run (default: all three)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tables",
                        help="folder for the ngspice runs (default: build/tables/)")
    arguments = parser.parse_args()

    started = time.monotonic()
    kit_path()
    corners = list(dict.fromkeys(arguments.corners))
    jobs = [(table, corner) for corner in corners for table in TABLES]

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {
            pool.submit(TABLES[table]["run"], corner, CORNERS[corner],
                        arguments.work / f"{corner}_{table}"): (table, corner)
            for table, corner in jobs
        }
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except (SimulationError, OSError) as error:
                failures.append(f"{key[0]} at {key[1]}: {error}")

    if failures:
        for failure in failures:
            print(f"tables: FAILED {failure}", file=sys.stderr)
        print("tables: no table written", file=sys.stderr)
        return 1

    # Tables are written only once every run has passed its checks
    arguments.output.mkdir(parents=True, exist_ok=True)
    for table in TABLES:
        rows = [row for corner in corners for row in results[(table, corner)]]
        target, count = write_table(arguments.output, table, rows)
        print(f"tables: {target} ({count} rows)")

    elapsed = time.monotonic() - started
    print(f"tables: {len(jobs)} ngspice runs at {', '.join(corners)} in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"tables: FAILED {error}", file=sys.stderr)
        sys.exit(1)
