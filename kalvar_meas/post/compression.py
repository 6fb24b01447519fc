"""Output P1dB with adaptive and with frozen bias, for the datasheet."""

from kalvar_meas.post.common import run, table
from kalvar_meas.post.p1db import compression_point
from kalvar_meas.waves import report

FILES = {"adaptive": 1, "frozen": 0}


def main():
    for mode, index in FILES.items():
        time, columns = table(f"compression_{index}.txt")
        gain_small, p1db, _, _, _ = compression_point(time, columns)
        report(f"gain_small_{mode}_db", gain_small)
        report(f"op1db_{mode}_dbm", p1db)


if __name__ == "__main__":
    run(main, "compression")
