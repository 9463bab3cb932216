#!/usr/bin/env python3
"""Minimum insertion loss of a passive two-port from its Touchstone file."""

import argparse
import math
import pathlib
import sys
import warnings

import numpy as np
import skrf
from skrf.frequency import InvalidFrequencyWarning


class InsertionLossError(ValueError):
    pass


def read_two_port(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InsertionLossError(f"{path}: no such file")

    try:
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            network = skrf.Network(str(path))
    except Exception as error:
        raise InsertionLossError(f"{path}: not a readable Touchstone file ({error})") from error

    # scikit-rf keeps only the first point of a frequency column that does not
    # increase, and says so by a warning alone
    if any(issubclass(w.category, InvalidFrequencyWarning) for w in caught) \
            or np.any(np.diff(network.f) <= 0):
        raise InsertionLossError(f"{path}: the frequency column does not increase")

    if network.nports != 2:
        raise InsertionLossError(f"{path}: {network.nports}-port data, a two-port is needed")
    if network.f.size == 0 or not np.all(np.isfinite(network.s)):
        raise InsertionLossError(f"{path}: empty or non-numeric S-parameters")
    return network


def min_insertion_loss_db(path, start_hz, stop_hz):
    """Worst (most negative) 10*log10 of the maximum available gain within the band."""
    if not (math.isfinite(start_hz) and math.isfinite(stop_hz)) or start_hz > stop_hz:
        raise InsertionLossError(f"band {start_hz:g} to {stop_hz:g} Hz is not a band")

    network = read_two_port(path)
    frequency = network.f
    low, high = frequency.min(), frequency.max()

    # allow for frequencies written with six significant digits
    slack = 1e-6 * max(abs(high), 1.0)
    if start_hz < low - slack or stop_hz > high + slack:
        raise InsertionLossError(
            f"{path}: band {start_hz:g} to {stop_hz:g} Hz lies outside the data ({low:g} to {high:g} Hz)")
    inside = (frequency >= start_hz - slack) & (frequency <= stop_hz + slack)
    if not inside.any():
        raise InsertionLossError(f"{path}: no frequency point within {start_hz:g} to {stop_hz:g} Hz")

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        gain = np.asarray(network.max_gain)[inside]
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise InsertionLossError(f"{path}: maximum gain is undefined within the band")
    return float(np.min(10 * np.log10(gain)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minimum insertion loss of a two-port over a band")
    parser.add_argument("touchstone", help="two-port Touchstone file (.s2p)")
    parser.add_argument("--band", nargs=2, type=float, required=True, metavar=("START_HZ", "STOP_HZ"))
    args = parser.parse_args(argv)
    try:
        loss = min_insertion_loss_db(args.touchstone, *args.band)
    except InsertionLossError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"min_insertion_loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
