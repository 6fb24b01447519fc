"""Runs of the RF chain at 28 GHz in each forced bias state."""

import os

from kalvar_meas.model import decks

# Output level, linear at the small-signal gain, that the envelope's 0 dB stands for.
BASE_DBM = -16.0
SETTLE = 0.5e-9
RAMP = 6e-9
RAMP_DB = 30.0
EDGE = 20e-12

# Default bias adds a drop to the base level and a step back up for the detector's decay and attack.
DROP = 2.5e-9
ATTACK_DB = 19.0
ATTACK = 1.5e-9

STATES = {"default": 0, "maximum": 1}


def envelope(state):
    """Times and levels in dB of the envelope of one state's run, and the end of its ramp."""
    ramp_end = SETTLE + RAMP
    times, levels = [0.0, SETTLE, ramp_end], [0.0, 0.0, RAMP_DB]
    if state == "default":
        times += [ramp_end + EDGE, ramp_end + DROP, ramp_end + DROP + EDGE, ramp_end + DROP + ATTACK]
        levels += [0.0, 0.0, ATTACK_DB, ATTACK_DB]
    return times, levels, ramp_end


def values(header, netlist, state):
    times, levels, _ = envelope(state)
    return {"header": header, "netlist": netlist, "blocks": os.path.join(decks.TEMPLATES, "blocks.inc"),
            "base_dbm": BASE_DBM, "bias_level": STATES[state],
            "envelope_pwl": decks.pwl(times, levels), "stop": f"{times[-1]:.6g}"}


def run(folder, header, netlist, state):
    """Run chain.sp for one bias state in folder; returns the log and the table's path."""
    log = decks.run(folder, "chain", decks.fill("chain.sp", values(header, netlist, state)))
    return log, os.path.join(folder, "chain.txt")
