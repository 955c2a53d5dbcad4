#!/usr/bin/env python3
"""Device voltages of the sampling switch in the switch run, from the first tracking phase on."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import device_voltages

# The operating point is a hold with the boost capacitor uncharged, so the window opens 5 ns before the
# first tracking phase, once the capacitor has charged as it does between conversions.
START = "35e-9"

if __name__ == "__main__":
    device_voltages.main(["--scope", "xswitch", "--from", START])
