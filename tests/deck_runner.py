"""Runs a small ngspice deck in batch mode and reads its printed figures."""

import re
import shutil
import subprocess

LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(folder, text, timeout=300):
    """Exit code and the 'name = number' figures of a deck written into folder."""
    assert shutil.which("ngspice"), "ngspice is needed for the bench-method tests"
    deck = folder / "known.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures
