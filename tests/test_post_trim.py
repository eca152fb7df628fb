# ------------------------------------------------------------------------------
# test_post_trim.py     comparator trim figures from logged bisection steps
# ------------------------------------------------------------------------------

import pytest

from siachargeshare import post

HEADER = "code common_mode input sets_low rsts_low outp_high"
CODES  = (0, 1, 15, 16, 31, -1, -15, -16, -31)


def search(code, trip, steps=11, span=16e-3, common=0.595):
    """Rows of the bench's bisection for a comparator that trips at trip volts."""
    low, high = -span, span
    rows = []
    for _ in range(steps):
        value = (low + high) / 2
        p_wins = value > trip
        rows.append(f"{code} {common} {value:.6g} " + ("1 0 1" if p_wins else "0 1 0"))
        if p_wins:
            high = value
        else:
            low = value
    return rows


def linear(step, offset=0.0):
    return {code: offset + code * step for code in CODES}


def write_steps(folder, trips):
    rows = [row for code, trip in trips.items() for row in search(code, trip)]
    (folder / "trim.txt").write_text("\n".join([HEADER, *rows]) + "\n")






# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_linear_trim(bench_folder, printed):
    write_steps(bench_folder, linear(0.2e-3, offset=0.1e-3))
    assert post.main(["trim"]) == 0
    values = printed()
    assert values["trim_range_up_mv"] == pytest.approx(6.2, abs=0.03)
    assert values["trim_range_down_mv"] == pytest.approx(6.2, abs=0.03)
    assert values["trim_range_mv"] == pytest.approx(6.2, abs=0.03)
    assert values["trim_step_max_mv"] == pytest.approx(0.2, abs=0.03)
    assert values["trim_monotonic"] == 1


@pytest.mark.parametrize("up, down", [(5e-3, 3e-3), (3e-3, 5e-3)])
def test_range_is_the_shorter_side(bench_folder, up, down, printed):
    trips = {code: code / 31 * (up if code > 0 else down) for code in CODES}
    write_steps(bench_folder, trips)
    assert post.main(["trim"]) == 0
    values = printed()
    assert values["trim_range_up_mv"] == pytest.approx(up * 1e3, abs=0.03)
    assert values["trim_range_down_mv"] == pytest.approx(down * 1e3, abs=0.03)
    assert values["trim_range_mv"] == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("wide", [16, -15])
def test_largest_step_on_either_side(bench_folder, wide, printed):
    trips = linear(0.15e-3)
    trips[wide] += 0.25e-3
    write_steps(bench_folder, trips)
    assert post.main(["trim"]) == 0
    assert printed()["trim_step_max_mv"] == pytest.approx(0.4, abs=0.03)


def test_step_that_falls(bench_folder, printed):
    trips = linear(0.2e-3)
    trips[16] = trips[15] - 0.3e-3
    write_steps(bench_folder, trips)
    assert post.main(["trim"]) == 0
    values = printed()
    assert values["trim_monotonic"] == 0
    assert values["trim_step_max_mv"] == pytest.approx(0.3, abs=0.03)


def test_side_bit_swapped(bench_folder, printed):
    write_steps(bench_folder, linear(-0.2e-3))
    assert post.main(["trim"]) == 0
    values = printed()
    assert values["trim_monotonic"] == 0
    assert values["trim_range_up_mv"] == pytest.approx(-6.2, abs=0.03)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_steps(bench_folder, capsys):
    assert post.main(["trim"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_full_code(bench_folder, capsys):
    trips = linear(0.2e-3)
    del trips[-31]
    write_steps(bench_folder, trips)
    assert post.main(["trim"]) == 1
    assert "no search steps for code -31" in capsys.readouterr().err


def test_no_codes_one_apart(bench_folder, capsys):
    write_steps(bench_folder, {code: code * 0.2e-3 for code in (0, 15, 31, -15, -31)})
    assert post.main(["trim"]) == 1
    assert "one apart" in capsys.readouterr().err


def test_trip_beyond_the_search(bench_folder, capsys):
    write_steps(bench_folder, linear(0.6e-3))
    assert post.main(["trim"]) == 1
    assert "code -31: every step decides the same way" in capsys.readouterr().err


def test_field_that_is_not_a_number(bench_folder, capsys):
    write_steps(bench_folder, linear(0.2e-3))
    path = bench_folder / "trim.txt"
    lines = path.read_text().splitlines()
    lines[5] = "1 0.595 failed 1 0 1"
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["trim"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_code_that_is_not_whole(bench_folder, capsys):
    write_steps(bench_folder, linear(0.2e-3))
    path = bench_folder / "trim.txt"
    path.write_text(path.read_text().replace("\n15 ", "\n15.5 "))
    assert post.main(["trim"]) == 1
    assert "whole number" in capsys.readouterr().err
