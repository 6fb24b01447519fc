"""S-parameter figures: gain, phase step, stability."""

import os

import numpy as np

from kalvar_meas import MeasurementError
from kalvar_meas.post.common import run
from kalvar_meas.stability import rollett, worst
from kalvar_meas.touchstone import write_s2p
from kalvar_meas.waves import column, read_table, report, run_dir

CARRIER = 28e9


def load(folder, name):
    path = os.path.join(folder, name)
    frequency, columns = read_table(path)
    return frequency, [column(columns, f"s_{i}_{j}", path) for i, j in ((1, 1), (1, 2), (2, 1), (2, 2))]


def bias_high(folder, name):
    _, columns = read_table(os.path.join(folder, name))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return float(column(columns, "v(xdut.bias_hi)")[0]) > 0.5 * vdd


def at_carrier(frequency, values):
    index = np.nonzero(np.isclose(frequency, CARRIER, rtol=1e-9))[0]
    if index.size != 1:
        raise MeasurementError("the narrow sweep has no point at 28 GHz")
    return values[index[0]]


def power(voltage, current):
    """Real power carried by a phasor pair, in watts."""
    return 0.5 * float(np.real(voltage * np.conj(current)))


def networks(folder):
    """Loss of each matching network, and the impedance that match_out presents to the collector.

    Loss is the power into a network over the power it passes on; power into the shunt
    coils, which end on bypassed bias nodes or vcc, counts as lost.
    """
    path = os.path.join(folder, "networks.txt")
    _, columns = read_table(path)

    def get(name):
        return complex(column(columns, name, path)[0])

    def coil(instance):
        return get(f"l.xdut.{instance}.l1#branch")

    # match_in, from the port
    into_in = power(get("v(rf_in)"), -get("i(v1)"))
    out_in = power(get("v(xdut.vga_base)"), coil("xmin.xl_series"))

    # match_mid
    out_mid = power(get("v(xdut.pa_base)"), coil("xmmid.xl_series"))
    into_mid = (power(get("v(xdut.xmmid.mid)"), coil("xmmid.xl_series"))
                + power(get("v(xdut.xmmid.mid)"), coil("xmmid.xl_shunt"))
                + power(get("v(xdut.vga_col)"), coil("xmmid.xl_feed")))

    # match_out
    into_out = power(get("v(xdut.pa_col)"), coil("xmout.xl_series"))
    out_out = power(get("v(xdut.xmout.mid)"), coil("xmout.xl_series")) - power(get("v(xdut.xmout.mid)"), coil("xmout.xl_shunt"))

    for name, into, out in (("match_in", into_in, out_in), ("match_mid", into_mid, out_mid), ("match_out", into_out, out_out)):
        if into <= 0 or out <= 0:
            raise MeasurementError(f"{name}: power in {into:.3g} W, out {out:.3g} W; one does not flow forward")
        report(f"loss_{name}_db", 10 * np.log10(into / out))

    impedance = get("v(xdut.pa_col)") / coil("xmout.xl_series")
    report("z_pa_col_real_ohm", impedance.real)
    report("z_pa_col_imag_ohm", impedance.imag)
    report("r_pa_col_parallel_ohm", abs(impedance) ** 2 / impedance.real)


def main():
    folder = run_dir()
    k_least, b1_least = [], []
    s21 = {}
    for state in ("default", "maximum"):
        # check the bias state that the bench set
        wanted = state == "maximum"
        if bias_high(folder, f"state_{state}.txt") != wanted:
            raise MeasurementError(f"bias_hi is not {'high' if wanted else 'low'} in the {state} run")

        # stability over the wide sweep
        frequency, (s11, s12, s21_wide, s22) = load(folder, f"sp_{state}.txt")
        k, b1 = rollett(s11, s12, s21_wide, s22)
        k_min, k_where = worst(frequency, k)
        b1_min, b1_where = worst(frequency, b1)
        k_least.append(k_min)
        b1_least.append(b1_min)
        print(f"k_min_{state} = {k_min:.4g}  (at {k_where / 1e9:.3g} GHz)")
        print(f"b1_min_{state} = {b1_min:.4g}  (at {b1_where / 1e9:.3g} GHz)")
        write_s2p(os.path.join(folder, f"kalvar_{state}.s2p"), frequency, s11, s21_wide, s12, s22,
                  comment=f"Kalvar rf_in to rf_out, {state} bias, corner {os.environ.get('SIGNOFF_CORNER', '?')}")

        # gain and match at the carrier
        frequency, (s11, s12, s21_narrow, s22) = load(folder, f"sp28_{state}.txt")
        s21[state] = at_carrier(frequency, s21_narrow)
        report(f"gain_{state}_db", 20 * np.log10(abs(s21[state])))
        report(f"phase_{state}_deg", float(np.degrees(np.angle(s21[state]))))
        report(f"s11_{state}_db", 20 * np.log10(abs(at_carrier(frequency, s11))))
        report(f"s22_{state}_db", 20 * np.log10(abs(at_carrier(frequency, s22))))

    networks(folder)
    report("gain_db", 20 * np.log10(abs(s21["default"])))
    report("gain_step_db", 20 * np.log10(abs(s21["maximum"]) / abs(s21["default"])))
    report("phase_step_deg", float(np.degrees(np.angle(s21["maximum"] / s21["default"]))))
    report("k_min", min(k_least))
    report("b1_min", min(b1_least))


if __name__ == "__main__":
    run(main, "sparam")
