# ------------------------------------------------------------------------------
# test_post_bootstrap.py     sampling switch bench on known and garbled records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from siachargeshare import post

STEP   = 0.25e-9
FRAME  = 200e-9
FRAMES = 10
RISE   = 8.25e-9        # track rises here in every frame
FALL   = 50.0e-9        # track starts to fall here, and crosses vdd/2 0.25 ns later
VDD    = 1.2
FIN    = 15 / 32 / FRAME

CELL = """\
* The cells of bench bootstrap
.subckt bootstrap vin vout track vdd vss
XMs vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=12
XMin bot gate vin vss sg13_lv_nmos w=4u l=0.13u ng=2
XMp gate gctl top top sg13_lv_pmos w=2u l=0.13u ng=2
XCb top bot cap_cmim w=12u l=12u
Xw1 gate vss cparasitic c=2f
.ends
"""

# quiet levels of the inner nodes, which keep every device well inside its rating
QUIET = {"gate": 0.5, "bot": 0.3, "gctl": 0.9, "top": 1.0}


def spike(time, centre, peak, quiet):
    """A 2 ns triangle to peak at centre, on a grid point."""
    return np.interp(time, [centre - 1e-9, centre, centre + 1e-9], [quiet, peak, quiet])


def make_record(amplitude=0.8, offset=0.0, gain=0.0, cubic=0.0, delay=0.0, curvature=0.0,
                spikes=(), frames=FRAMES):
    """Track, source, held P/N and inner nodes, with P - N after each fall set by the terms."""
    time = np.arange(0, frames * FRAME + STEP / 2, STEP)
    phase = time % FRAME
    track = np.interp(phase, [0, RISE, RISE + 0.5e-9, FALL, FALL + 0.5e-9, FRAME],
                      [0, 0, VDD, VDD, 0, 0])

    def source(at):
        return amplitude * np.sin(2 * np.pi * FIN * at + 0.3)

    def slope(at):
        return amplitude * 2 * np.pi * FIN * np.cos(2 * np.pi * FIN * at + 0.3)

    # held from each crossing of vdd/2 until the next rise
    instant = time - phase + FALL + 0.25e-9
    held = source(instant) * (1 + gain) + offset + cubic * source(instant) ** 3 \
        + (delay + curvature * source(instant) ** 2) * slope(instant)
    difference = np.where((phase > FALL + 0.25e-9) | (phase < RISE), held, source(time))
    difference[time < FALL] = source(time[time < FALL])

    record = {"time": time, "v(track)": track,
              "v(sinp)": 0.6 + source(time) / 2, "v(sinn)": 0.6 - source(time) / 2,
              "v(inp)": np.full_like(time, 0.6), "v(inn)": np.full_like(time, 0.6),
              "v(p)": 0.6 + difference / 2, "v(n)": 0.6 - difference / 2,
              "v(vddb)": np.full_like(time, VDD), "v(vss)": np.zeros_like(time)}
    for instance in ("xbsp", "xbsn"):
        for node, level in QUIET.items():
            record[f"v({instance}.{node})"] = np.full_like(time, level)
    for net, centre, peak in spikes:
        record[f"v({net})"] = spike(time, centre, peak, record[f"v({net})"][0])
    return record


def write(folder, record, cell=CELL):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "bootstrap.txt").write_text("\n".join(lines) + "\n")
    if cell is not None:
        (folder / "cells.spice").write_text(cell)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def run(capsys):
    status = post.main(["bootstrap"])
    output = capsys.readouterr()
    return status, output.out, output.err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def samples_printed(output):
    """Input, slope (V/s) and error (V) of each printed sample."""
    found = []
    for line in output.splitlines():
        if line.startswith("sample at"):
            fields = line.replace(",", "").split()
            found.append((float(fields[5]), float(fields[7]) * 1e6, float(fields[10]) * 1e-3))
    return np.array(found)


@pytest.mark.parametrize("offset, gain, delay", [(1e-3, 0.002, 30e-12), (-2e-3, -0.004, -60e-12)])
def test_sampled_errors(bench_folder, capsys, offset, gain, delay):
    write(bench_folder, make_record(offset=offset, gain=gain, delay=delay))
    status, output, _ = run(capsys)
    assert status == 0
    printed = samples_printed(output)
    assert len(printed) == FRAMES - 1
    inputs, slopes, errors = printed.T
    assert np.ptp(inputs) > 1.0 and np.ptp(slopes) > 10e6
    expected = offset + gain * inputs + delay * slopes
    assert errors == pytest.approx(expected, abs=2e-6)
    assert figures(output)["sample_error_max_mv"] == pytest.approx(
        np.max(np.abs(expected)) * 1e3, abs=2e-3)


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_largest_sampled_error_of_either_sign(bench_folder, capsys, offset):
    write(bench_folder, make_record(offset=offset, delay=80e-12))
    status, output, _ = run(capsys)
    assert status == 0
    errors = samples_printed(output)[:, 2]
    worst = errors[np.argmax(np.abs(errors))]
    assert np.sign(worst) == np.sign(offset) and abs(worst) > 2e-3
    assert figures(output)["sample_error_max_mv"] == pytest.approx(abs(worst) * 1e3, abs=1e-3)


@pytest.mark.parametrize("net, peak, figure, value, device", [
    ("xbsn.gctl", -0.4,  "vgs_max_v",       1.4,  "xbsn.xmp"),    # gctl to top
    ("xbsn.gate",  1.5,  "vgd_max_v",       1.2,  "xbsn.xmin"),   # gate to bot
    ("xbsp.top",   1.9,  "vds_max_v",       1.4,  "xbsp.xmp"),    # gate to top
    ("xbsp.bot",  -0.15, "junction_min_v", -0.15, "xbsp.xmin"),   # n+ below the substrate
    ("xbsp.top",   0.3,  "junction_min_v", -0.2,  "xbsp.xmp"),    # nwell below the p+ drain
])
def test_device_voltages(bench_folder, capsys, net, peak, figure, value, device):
    write(bench_folder, make_record(amplitude=0.01, spikes=((net, 600e-9, peak),)))
    status, output, _ = run(capsys)
    assert status == 0
    assert figures(output)[figure] == pytest.approx(value, abs=1e-6)
    assert f"{figure}: {device} at 600.00 ns" in output


@pytest.mark.parametrize("larger, smaller", [("xbsp", "xbsn"), ("xbsn", "xbsp")])
def test_worst_device_in_both_orders(bench_folder, capsys, larger, smaller):
    spikes = ((f"{larger}.gctl", 400e-9, -0.4), (f"{smaller}.gctl", 800e-9, -0.3))
    write(bench_folder, make_record(amplitude=0.01, spikes=spikes))
    status, output, _ = run(capsys)
    assert status == 0
    assert figures(output)["vgs_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert f"vgs_max_v: {larger}.xmp at 400.00 ns" in output


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_record(bench_folder, capsys):
    (bench_folder / "cells.spice").write_text(CELL)
    status, _, error = run(capsys)
    assert status == 1
    assert "bootstrap.txt: no such file" in error


def test_missing_cells(bench_folder, capsys):
    write(bench_folder, make_record(), cell=None)
    status, _, error = run(capsys)
    assert status == 1
    assert "cells.spice" in error


def test_cells_without_the_switch(bench_folder, capsys):
    write(bench_folder, make_record(), cell=CELL.replace("bootstrap", "comparator"))
    status, _, error = run(capsys)
    assert status == 1
    assert "subcircuits bootstrap" in error


def test_unrated_device(bench_folder, capsys):
    write(bench_folder, make_record(), cell=CELL.replace("XMin bot gate vin vss sg13_lv_nmos",
                                                         "XMin bot gate vin vss sg13_hv_nmos"))
    status, _, error = run(capsys)
    assert status == 1
    assert "no voltage rating" in error


def test_node_missing_from_record(bench_folder, capsys):
    record = make_record()
    del record["v(xbsn.gctl)"]
    write(bench_folder, record)
    status, _, error = run(capsys)
    assert status == 1
    assert "v(xbsn.gctl)" in error


def test_no_sample_after_the_first_frame(bench_folder, capsys):
    write(bench_folder, make_record(frames=1))
    status, _, error = run(capsys)
    assert status == 1
    assert "no complete sample" in error


def test_garbled_record(bench_folder, capsys):
    write(bench_folder, make_record())
    text = (bench_folder / "bootstrap.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (bench_folder / "bootstrap.txt").write_text("\n".join(text) + "\n")
    status, _, error = run(capsys)
    assert status == 1
    assert "is not a number" in error
