"""PRBS7 photocurrent pattern"""

import argparse
import sys
from pathlib import Path

import numpy as np

BIT_RATE = 622.08e6
UNIT_INTERVAL = 1 / BIT_RATE
EDGE = 150e-12
LEAD_IN = 5e-9
PERIODS = 3
SEED = 0x7F
LENGTH = 127
ONES = 64


def sequence(seed=SEED, length=LENGTH):
    """Bits of the x^7 + x^6 + 1 Fibonacci LFSR, starting from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError(f"a PRBS7 seed is 1 to 127, not {seed}")
    state, bits = seed, []
    for _ in range(length):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return np.array(bits, dtype=int)


def average(bits):
    """Mean level of one whole period, as a share of the peak-to-peak swing."""
    return bits[:LENGTH].mean()


def points(bits, periods=PERIODS):
    """PWL points (seconds, share of Ipp) that hold the pattern's average through the lead-in."""
    pattern = np.tile(bits, periods)
    level = average(bits)
    times, values = [0.0], [level]
    for index, bit in enumerate(pattern):
        if bit != values[-1]:
            start = LEAD_IN + index * UNIT_INTERVAL
            times += [start, start + EDGE]
            values += [values[-1], float(bit)]
    times.append(LEAD_IN + len(pattern) * UNIT_INTERVAL)
    values.append(values[-1])
    return np.array(times), np.array(values)


def stop_time(periods=PERIODS):
    return LEAD_IN + periods * LENGTH * UNIT_INTERVAL


def window(periods=PERIODS):
    """Start and end of the measured window: every period but the first."""
    return LEAD_IN + LENGTH * UNIT_INTERVAL, stop_time(periods)


def pwl_card(name, node_plus, node_minus, bits):
    """A SPICE voltage source that plays the pattern as 0 to 1 V."""
    times, values = points(bits)
    pairs = [f"+ {time * 1e9:.6f}n {value:.9f}" for time, value in zip(times, values)]
    return "\n".join([f"{name} {node_plus} {node_minus} PWL("] + pairs + ["+ )"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    bits = sequence(args.seed)
    text = "\n".join([
        "* PRBS7 pattern, 0 to 1 V, written by python3 -m gustia.prbs",
        f"* seed {args.seed}, {LENGTH} bits, {int(bits.sum())} ones, {PERIODS} periods at {BIT_RATE / 1e6:.2f} Mb/s",
        pwl_card("Vpattern", "pattern", "0", bits), ""])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"prbs: wrote {args.out}, {len(text.splitlines())} lines, stop at {stop_time() * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
