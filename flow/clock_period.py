#!/usr/bin/env python3
"""clk250's period for the flow, from the ring's band tables (rewrites the line in flow/config.mk with --write)."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
TABLES = [ROOT / "tests" / "cases" / f"params_{corner}.json" for corner in ("tt", "ss", "ff")]
CONFIG = ROOT / "flow" / "config.mk"
RING_TARGET_HZ = 500e6
WORD_DIVIDE = 4
# The band handed to the frequency loop either counts 1280 or less, up to two counts fast in the
# search's counts of two at clk250 / 4, or is the next one and nearer to 1280 than that. A count
# of slack on a whole band step bounds both.
COUNT_SLACK = 1281 / 1280

# Bands 0 and 1 held at 0.5 VDD on bench ringband's loads, ss with high R and C at 1.71 V (schematic,
# outside CI). The ss die crosses 500 MHz at band 1 when cold, and the step there grows as it cools.
COLD_STEP = 589.924 / 509.654      # -40 C
HOT_STEP = 736.662 / 645.095       # 125 C, the ss table's condition
SPREAD = COLD_STEP / HOT_STEP


def steps(path):
    """Band b's frequency over band b + 1's, at the reset level that the band search runs at, by b."""
    params = json.loads(Path(path).read_text())
    level = params["gmlf"]["reset_v"]
    bands = sorted(params["ring"]["bands"], key=lambda entry: entry["band"])
    rates = [float(CubicSpline(entry["vctrl_v"], entry["f_hz"], bc_type="not-a-knot")(level)) for entry in bands]
    if len(rates) != 16 or np.any(np.diff(rates) >= 0):
        raise ValueError(f"{path}: band frequencies do not fall from band 0 to 15")
    return params["corner"], [rates[band] / rates[band + 1] for band in range(15)]


def highest_word_clock(tables=TABLES):
    """clk_word's highest frequency at clk250 / 2 from the band found, with the corner and band step that set it.

    Over the supply and temperature range every band can be the first above 500 MHz (ss at -40 C and 1.71 V
    crosses at band 1), so every step of every table counts."""
    worst = max((step, corner, band) for corner, found in map(steps, tables) for band, step in enumerate(found))
    step, corner, band = worst
    return RING_TARGET_HZ * COUNT_SLACK * step * SPREAD / WORD_DIVIDE, corner, band, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="rewrite CLK250_PERIOD_NS in flow/config.mk")
    args = parser.parse_args(argv)
    word, corner, band, step = highest_word_clock()
    period_ns = round(1e9 / (2 * word), 3)
    print(f"largest band step: {100 * (step - 1):.2f} % ({corner}, band {band + 1} to {band}); "
          f"cold spread {100 * (SPREAD - 1):.2f} %")
    print(f"highest clk_word {word / 1e6:.2f} MHz, clk250 period {period_ns:.3f} ns")
    if args.write:
        text = CONFIG.read_text()
        line = f"export CLK250_PERIOD_NS ?= {period_ns:.3f}"
        text, count = re.subn(r"^export CLK250_PERIOD_NS \?= \S+$", line, text, flags=re.M)
        if count != 1:
            print("clock_period: no CLK250_PERIOD_NS line in flow/config.mk", file=sys.stderr)
            return 1
        CONFIG.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
