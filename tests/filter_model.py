"""Closed-form filter records for the null tests."""

import math

import numpy as np

FS_HZ = 100e3
STEP_V = 0.5


def null_hz(ratio, fs_hz=FS_HZ):
    """Null of H(z) = 1/2 (F(z^2) + z^-1) for an allpass coefficient a."""
    return fs_hz * math.acos((ratio - 1) / (2 * ratio)) / (2 * math.pi)


def record_length(ratio):
    """Periods after the step that bring sqrt(a)^N below 1e-7, as the ideal deck counts them."""
    return math.ceil(-14 * math.log(10) / math.log(ratio)) + 1


def settle_length(ratio):
    """Periods settled before the step that bring sqrt(a)^N below 2e-4, as the ideal deck counts them."""
    return math.ceil(math.log(2e-4) / math.log(math.sqrt(ratio)))


def outputs(inputs, ratio, crossed=False, weights=(0.5, 0.5), state=(0.0, 0.0, 0.0, 0.0)):
    """Output w[n] = wy y[n-1] + wu u[n-2] of the lattice y[n] = u[n-2] + a (u[n] - y[n-2]).

    state holds y[-2], y[-1], u[-2] and u[-1], the banks before the first period. crossed samples y[n-2]
    crossed, as the phase table of design-review finding O1 did.
    """
    y_before, y_last, u_before, u_last = state
    y = {-2: y_before, -1: y_last}
    u = {-2: u_before, -1: u_last}
    sign = 1 if crossed else -1
    w = []
    for n, value in enumerate(inputs):
        u[n] = value
        y[n] = u[n - 2] + ratio * (u[n] + sign * y[n - 2])
        w.append(weights[0] * y[n - 1] + weights[1] * u[n - 2])
    return np.array(w)


def step_outputs(ratio, periods, settle=None, step_v=STEP_V, **options):
    """Outputs that a record holds, the two periods before the step and periods after it, with the step settle
    periods after reset (the deck's count for the ratio unless given). A state among the options is the banks' at
    reset."""
    settle = settle_length(ratio) if settle is None else settle
    inputs = np.where(np.arange(settle + periods) >= settle, step_v, 0.0)
    return outputs(inputs, ratio, **options)[settle - 2:]


def write(record_outputs, fs_hz=FS_HZ, step_v=STEP_V, digits=6):
    """Record text: the headers and one sample line a period from two before the step, printed as ngspice does."""
    lines = [f"fs_hz = {fs_hz:g}", f"step_v = {step_v:g}"]
    lines += [f"sample {k} {value:.{digits}g}" for k, value in enumerate(record_outputs, -2)]
    return "\n".join(lines) + "\n"


def fir_record(zeros, periods, step_v=STEP_V):
    """Record whose impulse response is the FIR filter with the given (radius, f/fs) zero pairs."""
    impulse = np.array([1.0])
    for radius, frequency in zeros:
        impulse = np.convolve(impulse, [1, -2 * radius * math.cos(2 * math.pi * frequency), radius ** 2])
    impulse = np.concatenate([impulse, np.zeros(periods - len(impulse))])
    lines = [f"fs_hz = {FS_HZ:g}", f"step_v = {step_v:g}", "sample -2 0", "sample -1 0"]
    lines += [f"sample {k} {value:.17g}" for k, value in enumerate(step_v * np.cumsum(impulse))]
    return "\n".join(lines) + "\n"
