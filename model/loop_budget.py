#!/usr/bin/env python3
"""Loop gain budget"""

import argparse
import math
import sys

import numpy as np

FREF = 720e6


def filter_impedance(omega, r1, c1, c2):
    """Series R1-C1 in parallel with C2."""
    branch = r1 + 1 / (1j * omega * c1)
    return 1 / (1 / branch + 1j * omega * c2)


def pump_response(omega, slow_share=0.0, slow_ratio=0.0, fref=FREF):
    """sspump's current against its settled value after a step of the held sample: a
    share 1 - slow_share at once, the rest approaching by slow_ratio a reference cycle."""
    omega = np.asarray(omega, dtype=float)
    if not 0 <= slow_share <= 1 or not 0 <= slow_ratio < 1:
        raise ValueError("the slow share must lie in [0, 1] and its ratio in [0, 1)")
    if slow_share == 0 or slow_ratio == 0:
        return np.ones_like(omega, dtype=complex)
    pole = fref * math.log(1 / slow_ratio)
    return (1 - slow_share) + slow_share * pole / (1j * omega + pole)


def open_loop(omega, kss, kvco, r1, c1, c2, delay=0.0, slow_share=0.0, slow_ratio=0.0, fref=FREF):
    """Kss [A/rad] times the pump's response and delay, Z and 2 pi Kvco / s."""
    return (kss * pump_response(omega, slow_share, slow_ratio, fref) * filter_impedance(omega, r1, c1, c2)
            * 2 * math.pi * kvco / (1j * omega) * np.exp(-1j * omega * delay))


def crossover(kss, kvco, r1, c1, c2, delay=0.0, slow_share=0.0, slow_ratio=0.0, fref=FREF):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    terms = {"delay": delay, "slow_share": slow_share, "slow_ratio": slow_ratio, "fref": fref}
    freq = np.logspace(4, 9, 20001)
    gain = open_loop(2 * math.pi * freq, kss, kvco, r1, c1, c2, **terms)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossing between 10 kHz and 1 GHz")
    index = below[0]
    low, high = np.log(np.abs(gain[index - 1])), np.log(np.abs(gain[index]))
    share = low / (low - high)
    fc = math.exp(math.log(freq[index - 1]) + share * math.log(freq[index] / freq[index - 1]))
    margin = 180 + math.degrees(np.angle(open_loop(2 * math.pi * fc, kss, kvco, r1, c1, c2, **terms)))
    return fc, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kss", type=float, default=0.75e-6, help="A/rad")
    parser.add_argument("--kvco", type=float, default=1.5e9, help="Hz/V")
    parser.add_argument("--r1", type=float, default=3.9e3)
    parser.add_argument("--c1", type=float, default=34e-12)
    parser.add_argument("--c2", type=float, default=1.6e-12, help="C2 with the load on vctrl, F")
    parser.add_argument("--delay", type=float, default=0.0, help="sample to pump current, s")
    parser.add_argument("--slow-share", type=float, default=0.0, help="share of the pump's slow part")
    parser.add_argument("--slow-ratio", type=float, default=0.0, help="slow part's ratio a reference cycle")
    args = parser.parse_args(argv)
    fc, margin = crossover(args.kss, args.kvco, args.r1, args.c1, args.c2, args.delay, args.slow_share,
                           args.slow_ratio)
    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
