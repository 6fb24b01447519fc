"""Fill the model's deck templates and run them in ngspice."""

import os
import re
import subprocess

from kalvar_meas import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TEMPLATES = os.path.join(ROOT, "benches", "model")
SOURCE = os.path.join(ROOT, "model", "kalvar_env.va")

# The kit's compact models that ngspice loads as OSDI, with one thread a run.
SPICEINIT = """osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
set num_threads=1
"""

FAILURES = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted"
                      r"|.*no such vector|.*doAnalyses: .* failed)", re.IGNORECASE | re.MULTILINE)


def fill(template, values, folder=TEMPLATES):
    """Text of a deck template (from benches/model unless folder says) with every @name@ replaced."""
    path = os.path.join(folder, template)
    with open(path) as handle:
        text = handle.read()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([a-z_0-9]+)@", text)))
    if left or "@" in text:
        raise MeasurementError(f"{template}: no value for {', '.join(left) or 'an @ left in the text'}")
    return text


def pwl(times, levels):
    """A pwl(...) source text from matching lists of times and levels."""
    text = [f"{time:.6g} {level if isinstance(level, str) else format(level, '.6g')}" for time, level in zip(times, levels)]
    return "pwl(" + " ".join(text) + " )"


def run(folder, name, text, kit=True):
    """Run one deck in its own folder and return its log; a failed run raises.

    kit=False leaves the kit's OSDI models out, for decks of the envelope model alone.
    """
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if kit and not pdk:
        raise MeasurementError("PDK_ROOT is not set, so the kit's device models can't be loaded")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(pdk=pdk) if kit else "set num_threads=1\n")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise MeasurementError(f"{name}: ngspice failed in {folder} ({reason})")
    return log


def compile_model(folder):
    """Compile the Verilog-A source into folder with OpenVAF and return the OSDI file."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "kalvar_env.osdi")
    result = subprocess.run(["openvaf", SOURCE, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise MeasurementError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    return target
