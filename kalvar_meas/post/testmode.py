"""Scan word of the whole circuit in test mode."""

import numpy as np

from kalvar_meas import scan
from kalvar_meas.post.common import run, supply, table
from kalvar_meas.waves import column, report


def word_errors(time, clock, test_en, scan_out, vdd):
    """The decoded word and its errors by the sequencer's rules, one line each."""
    bits, early = scan.read_word(time, clock, test_en, scan_out, vdd)
    word = scan.decode(bits)
    errors = scan.judge(word)
    if early:
        errors.append(f"scan_out high at {early} edges before the start bit")

    # a late word leaves its last bit on the pin one edge on
    edges = scan.clock_edges(time, clock, test_en, vdd)
    after = scan.START_EDGE + scan.WORD_BITS - 1
    if edges.size < after + 2:
        errors.append("the run ends before the edge after the word")
    else:
        instant = 0.5 * (edges[after] + edges[after + 1])
        if np.interp(instant, time, scan_out) > 0.5 * vdd:
            errors.append("scan_out still high after the word")
    return word, errors


def main():
    time, columns = table("testmode.txt")
    vdd = supply("vdd")
    word, errors = word_errors(time, column(columns, "v(tclk)"), column(columns, "v(test_en)"),
                               column(columns, "v(scan_out)"), vdd)

    print(f"scan word {word}")
    for line in errors:
        print(f"word check failed: {line}")
    report("trip_tap", word.trip_tap)
    report("release_tap", word.release_tap)
    report("bias_bit", word.bias_ok)
    report("pass_bit", word.passed)
    report("errors", len(errors))


if __name__ == "__main__":
    run(main, "testmode")
