"""Output P1dB, PAE and peak collector-emitter voltages from a power ramp."""

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.compression import output_p1db
from kalvar_meas.post.common import run, supply, table
from kalvar_meas.rf import cycle_amplitude, dbm_from_peak
from kalvar_meas.waves import column, report

CARRIER = 28e9
RAMP_START = 2.2e-9
SMALL_SIGNAL = (1.0e-9, 2.0e-9)
OVERDRIVE_DB = 3.0

# collector and emitter nets of each HBT
DEVICES = {
    "vga_bottom": ("v(xdut.xvga.mid)", None),
    "vga_top": ("v(xdut.vga_col)", "v(xdut.xvga.mid)"),
    "pa_bottom": ("v(xdut.xpa.mid)", None),
    "pa_top": ("v(xdut.pa_col)", "v(xdut.xpa.mid)"),
}


def sweep(time, columns):
    """Available input power and output power for each carrier period of the ramp."""
    centres, source = cycle_amplitude(time, column(columns, "v(src)"), CARRIER, SMALL_SIGNAL[0], time[-1])
    _, output = cycle_amplitude(time, column(columns, "v(rf_out)"), CARRIER, SMALL_SIGNAL[0], time[-1])
    return centres, dbm_from_peak(source / 2), dbm_from_peak(output)


def mean_power(time, columns, instant, span=0.5e-9):
    """DC power from both supplies over a short span around an instant."""
    inside = (time > instant - span / 2) & (time < instant + span / 2)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few samples around the P1dB instant")
    icc = -np.mean(column(columns, "i(vcc)")[inside])
    idd = -np.mean(column(columns, "i(vdd)")[inside])
    return supply("vcc") * icc + supply("vdd") * idd


def peak_vce(time, columns, until):
    """Largest collector-emitter voltage of each HBT up to an instant."""
    early = time <= until
    peaks = {}
    for name, (collector, emitter) in DEVICES.items():
        vce = column(columns, collector) - (column(columns, emitter) if emitter else 0.0)
        peaks[name] = float(np.max(vce[early]))
    return peaks


def compression_point(time, columns):
    """Small-signal gain, output P1dB and its available input power, and the ramp's samples."""
    centres, input_dbm, output_dbm = sweep(time, columns)
    small = (centres >= SMALL_SIGNAL[0]) & (centres <= SMALL_SIGNAL[1])
    gain_small = float(np.mean(output_dbm[small] - input_dbm[small]))
    order = np.nonzero(centres >= RAMP_START)[0]
    p1db, p1db_input = output_p1db(input_dbm[order], output_dbm[order], gain_small)
    return gain_small, p1db, p1db_input, centres[order], input_dbm[order]


def main():
    time, columns = table("p1db_1.txt")
    gain_small, p1db, p1db_input, centres, input_dbm = compression_point(time, columns)
    instant = float(np.interp(p1db_input, input_dbm, centres))
    report("gain_small_db", gain_small)
    report("op1db_dbm", p1db)

    # efficiency and device stress at P1dB and beyond
    output_watts = 1e-3 * 10 ** (p1db / 10)
    input_watts = 1e-3 * 10 ** (p1db_input / 10)
    report("pae_pct", 100 * (output_watts - input_watts) / mean_power(time, columns, instant))
    if p1db_input + OVERDRIVE_DB > input_dbm.max():
        raise MeasurementError("the ramp ends before 3 dB of overdrive")
    overdrive = float(np.interp(p1db_input + OVERDRIVE_DB, input_dbm, centres))
    for name, value in peak_vce(time, columns, instant).items():
        report(f"vce_peak_{name}_v", value)
    for name, value in peak_vce(time, columns, overdrive).items():
        report(f"vce_peak_overdrive_{name}_v", value)


if __name__ == "__main__":
    run(main, "p1db")
