#!/usr/bin/env python3
"""Device voltages of every pair driver in the settle run, from the first return to vcm on."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import device_voltages

# The operating point holds every pair in a moved state, so the window opens just before the first return.
START = "4e-9"

if __name__ == "__main__":
    device_voltages.main(["--scope", "xdriver*", "--from", START])
