#!/usr/bin/env python3
# ==============================================================================
# count_residue.py: plain-count error of an ideal first-order modulator
# ==============================================================================

import numpy as np

N = 4608
CONVERSIONS = 16
LEVELS = 400
SEED = 7


def conversions(mu, start, reset):
    v = start
    errors = []
    for _ in range(CONVERSIONS):
        if reset is not None:
            v = reset
        ones = 0
        for _ in range(N):
            bit = 1 if v >= 0.0 else 0
            v += mu - bit
            ones += bit
        errors.append(ones - mu * N)
    return errors


def main():
    rng = np.random.default_rng(SEED)
    levels = rng.uniform(0.33, 0.55, LEVELS)
    starts = rng.uniform(-0.5, 0.5, LEVELS)

    cases = {"successive, no reset": None, "reset to 0 before each": 0.0}
    for name, reset in cases.items():
        errors = np.concatenate([conversions(mu, s, reset) for mu, s in zip(levels, starts)])
        rms = np.sqrt(np.mean(errors**2))
        print(f"{name:24s} rms = {rms:.4f} LSB  mean = {errors.mean():+.4f} LSB  peak = {np.abs(errors).max():.3f} LSB")
    print(f"{'hand 1/sqrt(6)':24s} rms = {1 / np.sqrt(6):.4f} LSB")
    print(f"{'hand 1/sqrt(12)':24s} rms = {1 / np.sqrt(12):.4f} LSB")


if __name__ == "__main__":
    main()
