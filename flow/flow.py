#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py     OpenROAD flow, routed timing and power of sar_control
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

FLOW_DIR    = pathlib.Path(__file__).resolve().parent
PLATFORM    = "ihp-sg13g2"
DESIGN      = "sar_control"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
NUMBER      = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def _flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not pathlib.Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    return pathlib.Path(home)


def _search(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    return found


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def _stale(work):
    final = work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"
    if not final.is_file():
        return False
    inputs = list(FLOW_DIR.iterdir()) + list((FLOW_DIR.parent / "rtl").iterdir())
    return any(path.stat().st_mtime > final.stat().st_mtime for path in inputs)


def run_flow(home, work):
    # make follows the sources but not the settings, so a change starts afresh
    if _stale(work):
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-C", str(home),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}"]
    # A make above this one would hand its command-line variables down
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed, see {log}")
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    return results


def openroad(script, environment, report):
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / script)]
    with open(report, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env={**os.environ, **environment})
    text = report.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"{script} failed, see {report}")
    return text


# ------------------------------------------------------------------------------
# Timing and routing
# ------------------------------------------------------------------------------

def corner_slack(home, results, reports, corner):
    report = reports / f"timing_{corner}.rpt"
    text = openroad("timing.tcl", {
        "CORNER":       corner,
        "CORNER_LIB":   str(home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]),
        "CONTROL_SDC":  str(FLOW_DIR / "constraint.sdc"),
        "FLOW_RESULTS": str(results),
    }, report)

    untimed = int(_search(r"^untimed pins (\d+)$", text, "count of untimed pins")[-1])
    if untimed:
        raise FlowError(f"{untimed} register pins have no timing check at {corner}, see {report}")
    setup = float(_search(rf"^worst slack max {NUMBER}$", text, "setup slack")[-1])
    hold = float(_search(rf"^worst slack min {NUMBER}$", text, "hold slack")[-1])
    sys.stderr.write(f"flow: {corner} setup slack {setup:.4f} ns, hold slack {hold:.4f} ns\n")
    return setup, hold


def route_violations(work):
    log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    drc = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not log.is_file() or not drc.is_file():
        raise FlowError("the detailed router left no log or violation report")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)",
                        log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    listed = len(re.findall(r"^\s*violation type:", drc.read_text(errors="replace"),
                            re.MULTILINE))
    return max(int(counts[-1]), listed)


# ------------------------------------------------------------------------------
# Activity of the logic bench
# ------------------------------------------------------------------------------

def _bits(name, width, index):
    if width == 1:
        return [name]
    match = re.fullmatch(r"\[(\d+):(\d+)\]", index or "")
    if not match:
        raise FlowError(f"no range for the vector {name}")
    left, right = int(match.group(1)), int(match.group(2))
    step = -1 if left >= right else 1
    return [f"{name}[{bit}]" for bit in range(left, right + step, step)]


def vcd_activity(path, scope):
    """Transitions per ns and duty of every bit below scope, by net name."""
    text = pathlib.Path(path).read_text(errors="replace")
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise FlowError(f"{path} is not a VCD")

    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not unit:
        raise FlowError(f"no timescale in {path}")
    scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
    ns_per_tick = int(unit.group(1)) * scale[unit.group(2)]

    wanted = scope.split("/")
    stack, signals = [], {}
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.DOTALL):
        kind, fields = token.group(1), token.group(2).split()
        if kind == "scope":
            stack.append(fields[1])
        elif kind == "upscope":
            stack.pop()
        elif stack[:len(wanted)] == wanted and fields[0] in ("wire", "reg", "logic"):
            width, code, name = int(fields[1]), fields[2], fields[3]
            prefix = ".".join(stack[len(wanted):] + [name])
            index = fields[4] if len(fields) > 4 else None
            signals.setdefault(code, []).append(_bits(prefix, width, index))
    if not signals:
        raise FlowError(f"no signals below the scope {scope} in {path}")

    state = {}
    time_now = time_first = None
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time_now = int(line[1:])
            time_first = time_now if time_first is None else time_first
            continue
        if line[0] in "bB":
            value, code = line[1:].split()
        elif line[0] in "01xXzZ":
            value, code = line[0], line[1:]
        else:
            continue
        if code not in signals or time_now is None:
            continue
        width = len(signals[code][0])
        value = value.lower()
        value = value.rjust(width, value[0] if value[0] in "xz" else "0")[-width:]
        bits = state.setdefault(code, [[None, 0, 0, time_now] for _ in range(width)])
        for bit, level in zip(bits, value):
            previous, transitions, high, since = bit
            if previous == "1":
                high += time_now - since
            if previous in ("0", "1") and level in ("0", "1") and level != previous:
                transitions += 1
            bit[:] = [level, transitions, high, time_now]
    if time_now is None or time_now <= time_first:
        raise FlowError(f"{path} holds no time span")

    span = time_now - time_first
    activity = {}
    for code, bits in state.items():
        for names in signals[code]:
            for name, (level, transitions, high, since) in zip(names, bits):
                if level == "1":
                    high += time_now - since
                activity[name] = (transitions / (span * ns_per_tick), high / span)
    return activity, span * ns_per_tick


def power(home, results, reports, vcd, scope):
    activity, span = vcd_activity(vcd, scope)
    activity_tcl = reports / "activity.tcl"
    with open(activity_tcl, "w") as output:
        for name, (density, duty) in sorted(activity.items()):
            output.write(f"annotate {{{name}}} {density:.6g} {duty:.6g}\n")

    report = reports / "power_typical.rpt"
    text = openroad("power.tcl", {
        "TYPICAL_LIB":  str(home / "platforms" / PLATFORM / "lib" / TYPICAL_LIB),
        "CONTROL_SDC":  str(FLOW_DIR / "constraint.sdc"),
        "FLOW_RESULTS": str(results),
        "VCD_FILE":     str(pathlib.Path(vcd).resolve()),
        "VCD_SCOPE":    scope,
        "ACTIVITY_TCL": str(activity_tcl),
    }, report)

    vcd_pins = int(_search(r"^Annotated (\d+) pin activities\.$", text, "VCD annotation")[-1])
    if vcd_pins == 0:
        raise FlowError(f"no port of {DESIGN} was found below {scope} in {vcd}")
    groups = {}
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        row = _search(rf"^{group}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}",
                      text, f"{group} power")[-1]
        groups[group] = float(row[3]) * 1e6
    return {
        "power_total_uw":     groups["Total"],
        "power_clock_uw":     groups["Clock"],
        "power_register_uw":  groups["Sequential"],
        "power_logic_uw":     groups["Combinational"],
        "vcd_span_ns":        span,
        "vcd_pins":           vcd_pins,
        "named_nets":         int(_search(r"^named nets (\d+)$", text, "named nets")[-1]),
        "cells":              int(_search(r"^cells (\d+)$", text, "cell count")[-1]),
        "flip_flops":         int(_search(r"^flip-flops (\d+)$", text, "flip-flop count")[-1]),
        "clock_gates":        int(_search(r"^clock gates (\d+)$", text, "clock gate count")[-1]),
        "die_area_um2":       float(_search(rf"^die area {NUMBER}$", text, "die area")[-1]),
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    default_work = (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
                    if os.environ.get("SIGNOFF_DIR") else pathlib.Path("build/flow"))
    parser.add_argument("--work", type=pathlib.Path, default=default_work)
    parser.add_argument("--power", metavar="VCD")
    parser.add_argument("--scope", default="tb/dut")
    options = parser.parse_args()

    start, cpu_start = time.time(), os.times()
    work = options.work.resolve()
    try:
        home = _flow_home()
        results = run_flow(home, work)
        reports = work / "reports"
        if options.power:
            figures = power(home, results, reports, options.power, options.scope)
        else:
            slacks = [corner_slack(home, results, reports, corner) for corner in CORNER_LIBS]
            figures = {
                "setup_slack_ns":   min(setup for setup, _ in slacks),
                "hold_slack_ns":    min(hold for _, hold in slacks),
                "route_violations": route_violations(work),
            }
    except (FlowError, OSError, ValueError) as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    cpu_end = os.times()
    cpu = sum(cpu_end[index] - cpu_start[index] for index in range(4))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()
    sys.stderr.write(f"flow: {time.time() - start:.0f} s wall, {cpu:.0f} s CPU, in {work}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
