#!/usr/bin/env python3
# ==============================================================================
# gen_clock.py    Bench clock as a d_source edge file
# ==============================================================================
"""Write the 16 MHz bench clock as an XSPICE d_source input file.

Each edge is placed at the midpoint of the matching edge of the analog clock
that the transistor-level benches drive: pulse(0 vddd 10n 0.5n 0.5n 30.75n
62.5n), so the first rising edge is at 10.25 ns and each falling edge
31.25 ns after its rising edge.
"""

import argparse
import sys
from pathlib import Path

PERIOD_NS = 62.5
FIRST_RISE_NS = 10.25
HIGH_NS = 31.25


def edges(length_us, held=False):
    """Return (time in ns, level) pairs from 0 to the given length."""
    if length_us <= 0:
        raise ValueError("clock length must be positive")
    result = [(0.0, 0)]
    if held:
        return result
    cycle = 0
    while True:
        rise = FIRST_RISE_NS + cycle * PERIOD_NS
        if rise > length_us * 1000.0:
            break
        result.append((rise, 1))
        result.append((rise + HIGH_NS, 0))
        cycle += 1
    return result


def render(pairs):
    lines = ["* time     clk"]
    lines += [f"{time:.4f}ns {level}s" for time, level in pairs]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--length-us", type=float, default=100.0)
    parser.add_argument("--held", action="store_true", help="clock held low throughout")
    args = parser.parse_args()
    try:
        pairs = edges(args.length_us, args.held)
    except ValueError as error:
        sys.exit(f"gen_clock: {error}")
    args.output.write_text(render(pairs))


if __name__ == "__main__":
    main()
