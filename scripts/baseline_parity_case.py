#!/usr/bin/env python3
"""Null shift from an even/odd output offset."""

import numpy as np

RATIO = 6 / 14
FS = 100e3
PERIODS = 40
STEP = 0.5
OFFSET = 0.25e-3


def impulse(periods):
    """Ideal H(z) = 1/2 (F(z^2) + z^-1), one period late, by the lattice recursion."""
    u = np.zeros(periods)
    u[0] = 1
    y = np.zeros(periods)
    for n in range(periods):
        y[n] = (u[n - 2] if n >= 2 else 0) + RATIO * (u[n] - (y[n - 2] if n >= 2 else 0))
    h = 0.5 * (y + np.concatenate([[0], u[:-1]]))
    return np.concatenate([[0], h])[:periods]


def null_hz(response):
    frequency = np.linspace(FS / 20, 0.45 * FS, 200001)
    phase = np.exp(-2j * np.pi * np.outer(frequency / FS, np.arange(len(response))))
    return frequency[np.argmin(np.abs(phase @ response))]


def recovered(response):
    null = null_hz(response)
    return null, 1 / (1 - 2 * np.cos(2 * np.pi * null / FS))


def main():
    samples = np.arange(PERIODS)
    settled = STEP * np.cumsum(impulse(PERIODS))
    alternating = OFFSET * (-1.0) ** samples
    ideal, _ = recovered(impulse(PERIODS))
    print(f"ideal null {ideal / 1e3:.4f} kHz, ratio {RATIO:.6f}")

    # Subtract one baseline, taken in the period before the step
    for parity in (0, 1):
        baseline = OFFSET * (-1.0) ** (parity + 1)
        record = settled + alternating - baseline
        null, ratio = recovered(np.diff(np.concatenate([[0], record])) / STEP)
        print(f"one baseline, step in an {'even' if parity == 0 else 'odd'} period: null {null / 1e3:.4f} kHz "
              f"({(null / ideal - 1) * 100:+.3f} %), ratio {ratio:.6f} ({(ratio / RATIO - 1) * 100:+.3f} %)")

    # Subtract the baseline of each sample's own parity
    record = settled + alternating - OFFSET * (-1.0) ** samples
    null, ratio = recovered(np.diff(np.concatenate([[0], record])) / STEP)
    print(f"own-parity baselines: null {null / 1e3:.4f} kHz ({(null / ideal - 1) * 100:+.3f} %), "
          f"ratio {ratio:.6f} ({(ratio / RATIO - 1) * 100:+.3f} %)")


if __name__ == "__main__":
    main()
