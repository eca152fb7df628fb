# ------------------------------------------------------------------------------
# test_post_offset.py     comparator offset from logged bisection steps
# ------------------------------------------------------------------------------

import pytest

from siachargeshare import post

HEADER = "bit common_mode input sets_low rsts_low outp_high"
COMMON = {8: 0.600, 0: 0.595}

# steps of the offset bench at typical, as ngspice echoed them
TYPICAL_RUN = """bit common_mode input sets_low rsts_low outp_high
8 0.6 0 1 0 1
8 0.6 -0.008 0 1 0
8 0.6 -0.004 0 1 0
8 0.6 -0.002 0 1 0
8 0.6 -0.001 0 1 0
8 0.6 -0.0005 0 1 0
8 0.6 -0.00025 0 1 0
8 0.6 -0.000125 0 1 0
8 0.6 -6.25E-05 0 1 0
8 0.6 -3.125E-05 0 1 0
0 0.595 0 1 0 1
0 0.595 -0.008 0 1 0
0 0.595 -0.004 0 1 0
0 0.595 -0.002 0 1 0
0 0.595 -0.001 0 1 0
0 0.595 -0.0005 0 1 0
0 0.595 -0.00025 0 1 0
0 0.595 -0.000125 0 1 0
0 0.595 -6.25E-05 0 1 0
0 0.595 -3.125E-05 0 1 0
"""


def search(bit, trip, steps=10, span=16e-3):
    """Rows of the bench's bisection for a comparator that trips at trip volts."""
    low, high = -span, span
    rows = []
    for _ in range(steps):
        value = (low + high) / 2
        p_wins = value > trip
        flags = "1 0 1" if p_wins else "0 1 0"
        rows.append(f"{bit} {COMMON[bit]} {value:.6g} {flags}")
        if p_wins:
            high = value
        else:
            low = value
    return rows


def write_steps(folder, rows):
    (folder / "offset.txt").write_text("\n".join([HEADER, *rows]) + "\n")






# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_trip_points_of_a_known_comparator(bench_folder, printed):
    write_steps(bench_folder, search(8, 1.234e-3) + search(0, -0.567e-3))
    assert post.main(["offset"]) == 0
    values = printed()
    assert values["offset_first_mv"] == pytest.approx(1.234, abs=0.016)
    assert values["offset_last_mv"] == pytest.approx(-0.567, abs=0.016)
    assert values["offset_mv"] == values["offset_first_mv"]


def test_bench_output_at_typical(bench_folder, capsys):
    (bench_folder / "offset.txt").write_text(TYPICAL_RUN)
    assert post.main(["offset"]) == 0
    output = capsys.readouterr().out
    assert "b8 at 0.600 V common mode: trip between -0.0312 and +0.0000 mV" in output
    assert float(output.split("offset_mv = ")[1].split()[0]) == pytest.approx(-0.015625)


@pytest.mark.parametrize("first, last", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3),
                                         (2.5e-3, -1.5e-3), (-1.5e-3, 2.5e-3)])
def test_offset_is_the_larger_magnitude_with_its_sign(bench_folder, first, last, printed):
    write_steps(bench_folder, search(8, first) + search(0, last))
    assert post.main(["offset"]) == 0
    values = printed()
    worst = first if abs(first) > abs(last) else last
    assert values["offset_mv"] == pytest.approx(worst * 1e3, abs=0.016)


def test_order_of_the_searches_does_not_matter(bench_folder, printed):
    write_steps(bench_folder, search(0, -0.567e-3) + search(8, 1.234e-3))
    assert post.main(["offset"]) == 0
    values = printed()
    assert values["offset_first_mv"] == pytest.approx(1.234, abs=0.016)
    assert values["offset_last_mv"] == pytest.approx(-0.567, abs=0.016)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_steps(bench_folder, capsys):
    assert post.main(["offset"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_header_only(bench_folder, capsys):
    write_steps(bench_folder, [])
    assert post.main(["offset"]) == 1
    assert "no data rows" in capsys.readouterr().err


def test_field_that_is_not_a_number(bench_folder, capsys):
    rows = search(8, 1e-3) + search(0, 1e-3)
    rows[3] = "8 0.6 failed 1 0 1"
    write_steps(bench_folder, rows)
    assert post.main(["offset"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_column(bench_folder, capsys):
    rows = [" ".join(row.split()[:5]) for row in search(8, 1e-3) + search(0, 1e-3)]
    (bench_folder / "offset.txt").write_text("\n".join([HEADER.rsplit(" ", 1)[0], *rows]) + "\n")
    assert post.main(["offset"]) == 1
    assert "outp_high" in capsys.readouterr().err


@pytest.mark.parametrize("flags", ["1 1 0", "0 0 0", "1 0 0", "0 1 1"])
def test_unclear_decision(bench_folder, capsys, flags):
    rows = search(8, 1e-3) + search(0, 1e-3)
    fields = rows[12].split()
    rows[12] = " ".join(fields[:3]) + " " + flags
    write_steps(bench_folder, rows)
    assert post.main(["offset"]) == 1
    assert "b0: no clear decision" in capsys.readouterr().err


def test_trip_outside_the_search_range(bench_folder, capsys):
    write_steps(bench_folder, search(8, 1e-3) + search(0, 20e-3))
    assert post.main(["offset"]) == 1
    assert "outside the search range" in capsys.readouterr().err


def test_decisions_that_are_not_monotonic(bench_folder, capsys):
    rows = search(8, 1e-3) + search(0, 1e-3)
    rows.append("0 0.595 0.005 0 1 0")
    write_steps(bench_folder, rows)
    assert post.main(["offset"]) == 1
    assert "not monotonic" in capsys.readouterr().err


def test_search_that_stops_early(bench_folder, capsys):
    write_steps(bench_folder, search(8, 1e-3) + search(0, 1e-3, steps=6))
    assert post.main(["offset"]) == 1
    assert "b0: the search ends 500.0 uV wide" in capsys.readouterr().err


def test_missing_decision(bench_folder, capsys):
    write_steps(bench_folder, search(8, 1e-3))
    assert post.main(["offset"]) == 1
    assert "no search steps for b0" in capsys.readouterr().err


def test_common_mode_that_moves(bench_folder, capsys):
    rows = search(8, 1e-3) + search(0, 1e-3)
    rows[5] = rows[5].replace(" 0.6 ", " 0.59 ")
    write_steps(bench_folder, rows)
    assert post.main(["offset"]) == 1
    assert "b8: the common mode changes" in capsys.readouterr().err
