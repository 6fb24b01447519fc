"""Device terminals from ngspice's expanded listing and node voltages from an ASCII raw file."""

import os
import re

from . import MeasurementError

DEVICE = re.compile(r"^\s*\d+\s*:\s*([nq]\.\S+)\s+(.*)$")


def devices(path):
    """MOS (PSP, n.*) and HBT (VBIC, q.*) instances with their terminal nodes.

    MOS terminals are drain, gate, source, bulk; HBT terminals are collector,
    base, emitter.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    found = {"mos": {}, "hbt": {}}
    with open(path) as handle:
        for line in handle:
            match = DEVICE.match(line)
            if not match:
                continue
            name, rest = match.groups()
            nodes = rest.split()
            if re.search(r"\.nsg13_lv_[np]mos$", name):
                found["mos"][name] = nodes[:4]
            elif name.startswith("q."):
                found["hbt"][name] = nodes[:3]
    if not found["mos"] or not found["hbt"]:
        raise MeasurementError(f"{path}: no MOS or no HBT instance in the listing")
    return found


def voltages(path):
    """Node voltages of a one-point ASCII raw file, by lower-case node name; ground is 0."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise MeasurementError(f"{path}: not an ASCII raw file")
    head, values = text.split("\nValues:", 1)
    names = []
    for line in head.split("\nVariables:", 1)[1].strip().splitlines():
        fields = line.split()
        if len(fields) >= 3:
            names.append((fields[1].lower(), fields[2]))
    numbers = values.split()
    if len(numbers) < len(names) + 1:
        raise MeasurementError(f"{path}: {len(names)} variables but {len(numbers) - 1} values")
    try:
        points = [float(token) for token in numbers[1:len(names) + 1]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value ({error})") from None
    result = {"0": 0.0}
    for (name, kind), value in zip(names, points):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            result[name[2:-1]] = value
    return result


def node(values, name):
    try:
        return values[name.lower()]
    except KeyError:
        raise MeasurementError(f"no voltage for node {name}") from None
