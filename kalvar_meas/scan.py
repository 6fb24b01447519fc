"""Scan word of the test sequencer."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasurementError
from .timing import crossings

WORD_BITS = 13
START_EDGE = 196
TAP_COUNT = 16
WINDOW = (4, 11)
MIN_HYSTERESIS = 2


@dataclass
class ScanWord:
    start: int
    trip_found: int
    trip_tap: int
    release_found: int
    release_tap: int
    bias_ok: int
    passed: int

    def __str__(self):
        return (f"{self.start} {self.trip_found} {self.trip_tap:04b} {self.release_found} "
                f"{self.release_tap:04b} {self.bias_ok} {self.passed}")


def decode(bits):
    """Split the 13 bits, most significant first, into the fields of the word."""
    bits = list(bits)
    if len(bits) != WORD_BITS:
        raise MeasurementError(f"scan word has {len(bits)} bits, not {WORD_BITS}")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasurementError(f"scan word holds a value other than 0 or 1: {bits}")

    def number(first, last):
        return int("".join(str(bit) for bit in bits[first:last]), 2)

    return ScanWord(start=bits[0], trip_found=bits[1], trip_tap=number(2, 6),
                    release_found=bits[6], release_tap=number(7, 11),
                    bias_ok=bits[11], passed=bits[12])


def rules_pass(word):
    """The pass bit that the sequencer's rules give for the other fields."""
    return int(bool(word.trip_found and word.release_found and word.bias_ok
                    and WINDOW[0] <= word.trip_tap <= WINDOW[1]
                    and word.trip_tap - word.release_tap >= MIN_HYSTERESIS))


def judge(word, expected_trip=None, expected_release=None):
    """Failures of a word from a healthy comparator, one line each.

    expected_trip and expected_release, where given, are the taps that the
    thresholds and tap voltages call for, or a set of taps that both count as right.
    """
    failures = []
    if not word.start:
        failures.append("start bit clear at its count")
    if not word.trip_found:
        failures.append("no trip found")
    if not word.release_found:
        failures.append("no release found")
    if word.trip_found and not WINDOW[0] <= word.trip_tap <= WINDOW[1]:
        failures.append(f"trip tap {word.trip_tap} outside {WINDOW[0]} to {WINDOW[1]}")
    if word.trip_found and word.release_found \
            and word.trip_tap - word.release_tap < MIN_HYSTERESIS:
        failures.append(f"trip tap {word.trip_tap} less release tap {word.release_tap} "
                        f"is under {MIN_HYSTERESIS}")
    if not word.bias_ok:
        failures.append("bias bit clear")
    if word.passed != rules_pass(word):
        failures.append(f"pass bit {word.passed} against {rules_pass(word)} by the rules")
    elif not word.passed:
        failures.append("pass bit clear")

    for name, found, expected in (("trip", word.trip_tap, expected_trip),
                                  ("release", word.release_tap, expected_release)):
        if expected is None:
            continue
        allowed = {expected} if isinstance(expected, int) else set(expected)
        if found not in allowed:
            failures.append(f"{name} tap {found}, expected {' or '.join(map(str, sorted(allowed)))}")
    return failures


def expected_taps(tap_voltages, rising, falling, margin=0.1):
    """Trip and release taps that the thresholds call for, each a set of taps.

    The up sweep trips at the first tap above the rising threshold, and the down
    sweep releases at the first tap below the falling threshold. A threshold within
    margin of a tap step from a tap voltage allows both neighbouring taps.
    """
    taps = np.asarray(tap_voltages, dtype=float)
    if taps.shape != (TAP_COUNT,) or not np.all(np.isfinite(taps)):
        raise MeasurementError(f"need {TAP_COUNT} finite tap voltages, got {taps.shape}")
    steps = np.diff(taps)
    if np.any(steps <= 0):
        raise MeasurementError("tap voltages do not rise with the tap")
    guard = margin * float(np.median(steps))

    def first(indices):
        return int(indices[0]) if len(indices) else None

    trip = set()
    for threshold in (rising - guard, rising + guard):
        tap = first(np.nonzero(taps > threshold)[0])
        if tap is not None:
            trip.add(tap)
    release = set()
    for threshold in (falling - guard, falling + guard):
        tap = first(np.nonzero(taps < threshold)[0][::-1])
        if tap is not None:
            release.add(tap)
    return trip, release


def clock_edges(time, clock, enable, supply):
    """Rising clock edges after the last rise of enable, the first of them edge 1."""
    level = 0.5 * supply
    enable_rises = crossings(time, enable, level, "rise")
    if enable_rises.size == 0:
        raise MeasurementError("enable never rises")
    edges = crossings(time, clock, level, "rise")
    return edges[edges > enable_rises[-1]]


def read_word(time, clock, enable, scan, supply, start_edge=START_EDGE):
    """Bits of scan_out at their fixed count from the first clock edge after enable rises.

    Each bit is read midway between its edge and the next. Returns the bits and the
    number of edges before the start bit at which scan_out was already high.
    """
    time = np.asarray(time, dtype=float)
    level = 0.5 * supply
    edges = clock_edges(time, clock, enable, supply)
    last = start_edge + WORD_BITS - 1
    if edges.size < last + 1:
        raise MeasurementError(f"{edges.size} clock edges after enable rises, "
                               f"the word needs {last + 1}")
    instants = 0.5 * (edges[:-1] + edges[1:])
    high = np.interp(instants, time, np.asarray(scan, dtype=float)) > level
    bits = [int(bit) for bit in high[start_edge - 1:last]]
    early = int(np.count_nonzero(high[:start_edge - 1]))
    return bits, early


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode the scan word from a wrdata table")
    parser.add_argument("table", help="wrdata table with the clock, enable and scan_out")
    parser.add_argument("--clock", default="v(tclk)")
    parser.add_argument("--enable", default="v(test_en)")
    parser.add_argument("--scan", default="v(scan_out)")
    parser.add_argument("--supply", type=float, default=1.2)
    arguments = parser.parse_args(argv)

    from .waves import column, read_table
    try:
        time, columns = read_table(arguments.table)
        bits, early = read_word(time, column(columns, arguments.clock),
                                column(columns, arguments.enable),
                                column(columns, arguments.scan), arguments.supply)
        word = decode(bits)
    except MeasurementError as error:
        print(f"scan: {error}", file=sys.stderr)
        return 1
    failures = judge(word)
    if early:
        failures.append(f"scan_out high at {early} edges before the start bit")
    print(f"scan word {word}")
    for line in failures:
        print(f"  {line}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
