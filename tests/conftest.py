import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(output):
    """The name = number lines that a post script printed."""
    found = {}
    for line in output.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            found[name.strip()] = float(value.split()[0])
    return found


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "1.5")
    return tmp_path
