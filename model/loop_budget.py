#!/usr/bin/env python3
"""Loop gain budget"""

import argparse
import math
import sys

import numpy as np


def filter_impedance(omega, r1, c1, c2):
    """Series R1-C1 in parallel with C2."""
    branch = r1 + 1 / (1j * omega * c1)
    return 1 / (1 / branch + 1j * omega * c2)


def open_loop(omega, kss, kvco, r1, c1, c2, delay=0.0):
    """Kss [A/rad] times Z times 2 pi Kvco / s, with an optional pure delay."""
    return (kss * filter_impedance(omega, r1, c1, c2) * 2 * math.pi * kvco
            / (1j * omega) * np.exp(-1j * omega * delay))


def crossover(kss, kvco, r1, c1, c2, delay=0.0):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    freq = np.logspace(4, 9, 20001)
    gain = open_loop(2 * math.pi * freq, kss, kvco, r1, c1, c2, delay)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 10 kHz and 1 GHz")
    index = below[0]
    low, high = np.log(np.abs(gain[index - 1])), np.log(np.abs(gain[index]))
    share = low / (low - high)
    fc = math.exp(math.log(freq[index - 1]) + share * math.log(freq[index] / freq[index - 1]))
    margin = 180 + math.degrees(np.angle(open_loop(2 * math.pi * fc, kss, kvco, r1, c1, c2, delay)))
    return fc, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kss", type=float, default=0.85e-6, help="A/rad")
    parser.add_argument("--kvco", type=float, default=1.45e9, help="Hz/V")
    parser.add_argument("--r1", type=float, default=4e3)
    parser.add_argument("--c1", type=float, default=33e-12)
    parser.add_argument("--c2", type=float, default=2.5e-12)
    parser.add_argument("--delay", type=float, default=0.0, help="loop delay in s")
    args = parser.parse_args(argv)
    fc, margin = crossover(args.kss, args.kvco, args.r1, args.c1, args.c2, args.delay)
    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
