"""Bench conditions that the whole-circuit, power and offset benches share."""

import math

# Bench harvester
FREQUENCY = 22.0
SOURCE_AMPLITUDE = 2.075e-6
HARVESTER_CAPACITANCE = 10e-9
HARVESTER_RESISTANCE = 20e6
DIODE_DROP = 0.3

# External parts
FLIP_CAPACITANCE = 47e-9
FLIP_RESISTANCE = 1.0
STORAGE_CAPACITANCE = 2.1e-6

# Clock and reset
CLOCK_PERIOD = 1 / 32768
EDGE = 20e-9
RESET_RELEASE = 3 * CLOCK_PERIOD
FIRST_EDGE = 10e-6

# tanh spans 10% to 90% over 2.2, so this gives the sine's zero crossing a 20 ns edge
EDGE_SHARPNESS = 2.2 / (EDGE * 2 * math.pi / CLOCK_PERIOD)

# The smooth clock sets no breakpoint. After a breakpoint ngspice restarts at a nanosecond step and
# doubles it back, which costs about 70 Newton iterations a clock edge, against about 20 when the
# edge falls inside one step. The logic in d_cosim gets this clock with a longest step of 12 us, under
# the 15.26 us half period, so that every half period is sampled at least once and an edge is seen
# at most 12 us late, which is 0.1 degree of the source. The logic as kit cells needs its clock edges
# resolved, so it gets the plain pulse.
SMOOTH_CLOCK = f"bclk clks 0 v = {{vdd}} / 2 * (1 + tanh({EDGE_SHARPNESS:.4g} * sin(2 * pi * {1 / CLOCK_PERIOD:.9g} * (time - 10u))))"
SMOOTH_CLOCK_STEP = 12e-6
PULSE_CLOCK = f"vclk clks 0 pulse(0 {{vdd}} 10u {EDGE:.3g} {EDGE:.3g} {CLOCK_PERIOD / 2 - EDGE:.6g} {CLOCK_PERIOD:.9g})"

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def clock_corners(stop, edge=EDGE):
    """PWL corners of the clock, a corner at each end of every edge, over the periods that start before stop."""
    corners = ["0 0"]
    start = FIRST_EDGE
    while start < stop:
        high = start + CLOCK_PERIOD / 2
        corners += [f"{start:.12g} 0", f"{start + edge:.12g} {{vdd}}", f"{high:.12g} {{vdd}}", f"{high + edge:.12g} 0"]
        start += CLOCK_PERIOD
    return " ".join(corners)


def clock_and_reset(smooth=True, release=RESET_RELEASE):
    """Clock and reset through 1 kOhm with 20 ns edges."""
    return "\n".join([
        SMOOTH_CLOCK if smooth else PULSE_CLOCK,
        "rclk clks clk 1k",
        f"vrst rsts 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})",
        "rrst rsts rst_n 1k",
    ])
