#!/usr/bin/env python3
"""Bench pd driven as the lane drives the detector: limiter, sampler inputs, then the delay line at code 32."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import benchenv, spice, zc  # noqa: E402

CODE = 32
LIMITER = """* limiter to the detector, as in the lane (delay line left out)
xlim inp inn dp dn vbn vdd 0 lim
Cwdp dp 0 9f
Cwdn dn 0 9f
"""
DETECTOR = "xpd dp dn s1p s1n"


def through_delay_line(deck, code=CODE):
    """Bench pd's deck with the delay line between the sampler inputs and the detector."""
    if deck.count(LIMITER) != 1 or deck.count(DETECTOR) != 1:
        raise ValueError("bench pd's deck no longer has the limiter and detector lines this bench rewires")
    levels = ["{vdd}" if code >> bit & 1 else "0" for bit in range(6)]
    controls = "\n".join(f"Vc{bit} code{bit} 0 {level}\nRc{bit} code{bit} c{bit} 1k"
                         for bit, level in enumerate(levels))
    inserted = f"""* limiter, the four samplers' inputs and the delay line at code {code}, as in the lane
xlim inp inn dp dn vbn vdd 0 lim
Cwdp dp 0 29f
Cwdn dn 0 29f
Csap dp 0 48f
Csan dn 0 48f
{controls}
xdly dp dn c0 c1 c2 c3 c4 c5 dlp dln vbn vdd 0 dly
Cwdlp dlp 0 9f
Cwdln dln 0 9f
"""
    return deck.replace(LIMITER, inserted).replace(DETECTOR, "xpd dlp dln s1p s1n")


def main():
    setup = benchenv.corner_setup(bench="pd_dly")
    source = (ROOT / "benches" / "pd.sp").read_text()
    title, body = source.split("\n", 1)
    body = through_delay_line(body).replace("\n.end\n", "\n")
    deck = spice.write_deck(setup.folder / "pd_dly.sp", title + ", through the delay line",
                            [setup.header, setup.netlist], body)
    spice.run(deck, setup.folder, timeout=3000)
    figures, _ = zc.analyse(setup.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pd_dly: {error}", file=sys.stderr)
        sys.exit(1)
