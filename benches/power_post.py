"""Codes of the transistor-logic conversions in benches/power.sp, and the supplies at each strobe."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.conversions import conversions, crossings, report, run_folder, supply  # noqa: E402
from model import metrics  # noqa: E402

EXPECTED = 3
STROBE, AVDD, DVDD, AVDD_SOURCE, DVDD_SOURCE = range(15, 20)


def main():
    vdd = supply()
    try:
        record = metrics.read_columns(run_folder() / "power.txt", 20)
        pairs = conversions(record[:, :15], vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"power: {error}")
    report(pairs, EXPECTED, "power")
    print(f"code_error_lsb = {metrics.ramp_error_lsb([p[2] for p in pairs], [p[3] for p in pairs]):.4f}")

    # pin voltage against its source at each comparator strobe, from the second conversion on
    time = record[:, 0]
    strobes = crossings(time, record[:, STROBE], vdd / 2, rising=True)
    strobes = strobes[strobes > pairs[0][1]]
    if strobes.size == 0:
        sys.exit("power: no comparator strobe after the first valid sample")
    for name, pin, source in (("avdd", AVDD, AVDD_SOURCE), ("dvdd", DVDD, DVDD_SOURCE)):
        deviation = np.interp(strobes, time, record[:, pin] - record[:, source])
        print(f"{name}_strobe_mv = {1e3 * np.max(np.abs(deviation)):.3f}")


if __name__ == "__main__":
    main()
