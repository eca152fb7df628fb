#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py     writes the synthetic model deck outputs
# ------------------------------------------------------------------------------

# Run it from anywhere to rewrite the weights and sampling records beside it.
# The records carry no comment line because ngspice wrdata files have none.

import pathlib

import numpy as np

FOLDER = pathlib.Path(__file__).parent
VDD    = 1.08
CLOCK  = 1 / 60e6
EDGE   = 50e-12

# ------------------------------------------------------------------------------
# Weights run
# ------------------------------------------------------------------------------

FIRST_STROBE = 80e-9
RESIDUE      = (0.7921, -0.3134, 0.1622, -0.0712, 0.0431, -0.0123, 0.0087, -0.0035, 0.0011)
COMMON       = (0.6004, 0.5987, 0.5979, 0.5975, 0.5972, 0.5969, 0.5967, 0.5966, 0.5965)
DECISION     = (1, 0, 1, 0, 1, 0, 1, 0, 1)
INPUT        = (0.99609375, 0.20390625)


def weights_rows(strobes=9):
    """P and N step after each falling strobe, the decision 1 ns after each rise.

    The record ends just after the last strobe rises, as the deck's does.
    """
    rows = []

    def state(time):
        done = sum(time > FIRST_STROBE + number * CLOCK + CLOCK / 2 + 2e-9
                   for number in range(strobes))
        step = min(done, strobes - 1)
        decided = sum(time > FIRST_STROBE + number * CLOCK + 1e-9 for number in range(strobes))
        latch = VDD * DECISION[decided - 1] if decided else 0.0
        return COMMON[step] + RESIDUE[step] / 2, COMMON[step] - RESIDUE[step] / 2, latch

    times = [0.0]
    for number in range(strobes):
        rise = FIRST_STROBE + number * CLOCK
        fall = rise + CLOCK / 2
        times += [rise - 1e-9, rise - EDGE, rise + EDGE, rise + 1e-9, rise + 1.1e-9,
                  fall - 1e-9, fall - EDGE, fall + EDGE, fall + 2e-9, fall + 2.1e-9]
    end = FIRST_STROBE + (strobes - 1) * CLOCK + 0.3e-9
    for time in [time for time in times if time <= end]:
        clock = 0.0
        for number in range(strobes):
            rise = FIRST_STROBE + number * CLOCK
            fall = rise + CLOCK / 2
            if rise - EDGE <= time <= fall + EDGE:
                clock = VDD * max(0.0, min(1.0, (time - rise + EDGE) / (2 * EDGE),
                                           (fall + EDGE - time) / (2 * EDGE)))
        p, n, latch = state(time)
        rows.append((time, p, n, latch, clock, *INPUT))
    return rows


# ------------------------------------------------------------------------------
# Sampling run
# ------------------------------------------------------------------------------

FRAME      = 12 * CLOCK
AMPLITUDE  = 0.8
FREQUENCY  = 7 / 16 / FRAME
PHASE      = -2.5 / 32 * 2 * np.pi
HOLD       = CLOCK / 2
TERMS      = {"offset_v": 1.2e-4, "gain": -1.5e-3, "cubic_per_v2": -2.5e-3,
              "delay_s": -0.93e-9, "delay_curvature_s_per_v2": -4.6e-11}


def source(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + PHASE)


def sampling_rows(frames=9):
    """track falls at 3 clocks into each frame; P - N holds the input and the fitted error."""
    rows = []
    held = 0.0
    for frame in range(frames):
        instant = frame * FRAME + 3 * CLOCK
        level = source(instant)
        slope = (source(instant + 0.5e-9) - source(instant - 0.5e-9)) / 1e-9
        points = [frame * FRAME + 0.5 * CLOCK - EDGE, frame * FRAME + 0.5 * CLOCK + EDGE,
                  instant - 0.5e-9, instant - EDGE, instant, instant + EDGE, instant + 0.5e-9,
                  instant + HOLD - 1e-9, instant + HOLD, instant + HOLD + 1e-9]
        for time in points:
            track = VDD if frame * FRAME + 0.5 * CLOCK + EDGE <= time <= instant - EDGE else 0.0
            if time == instant:
                track = VDD / 2
            if time >= instant + HOLD - 1e-9:
                held = (level + TERMS["offset_v"] + TERMS["gain"] * level
                        + TERMS["cubic_per_v2"] * level ** 3
                        + (TERMS["delay_s"] + TERMS["delay_curvature_s_per_v2"] * level ** 2)
                        * slope)
            rows.append((time, track, 0.6 + source(time) / 2, 0.6 - source(time) / 2,
                         0.6 + held / 2, 0.6 - held / 2))
    return rows


def write(name, columns, rows):
    lines = [" ".join(f"{column:<17s}" for column in columns)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    columns = ("time", "v(p)", "v(n)", "v(decision)", "v(cmp_clk)", "v(sinp)", "v(sinn)")
    write("weights_run.txt", columns, weights_rows())
    write("weights_short_run.txt", columns, weights_rows(strobes=2))
    write("sampling_run.txt", ("time", "v(track)", "v(sinp)", "v(sinn)", "v(p)", "v(n)"),
          sampling_rows())
