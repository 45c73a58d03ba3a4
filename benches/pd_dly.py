#!/usr/bin/env python3
"""Bench pd driven as the lane drives the detector: limiter, sampler inputs, then the delay line at the
trained code and at both ends of its range."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import benchenv, spice, training, zc  # noqa: E402

ENDS = (0, 63)
LIMITER = """* limiter to the detector, as in the lane (delay line left out)
xlim inp inn dp dn vbn vdd 0 lim
Cwdp dp 0 9f
Cwdn dn 0 9f
"""
DETECTOR = "xpd dp dn s1p s1n"
SAVED = " v(dp,dn)\n"


def through_delay_line(deck, code):
    """Bench pd's deck with the delay line between the sampler inputs and the detector."""
    if deck.count(LIMITER) != 1 or deck.count(DETECTOR) != 1 or deck.count(SAVED) != 1:
        raise ValueError("bench pd's deck no longer has the limiter, detector and wrdata lines this bench rewires")
    if not 0 <= code < 64:
        raise ValueError(f"delay code {code} outside 0 to 63")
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
    deck = deck.replace(LIMITER, inserted).replace(DETECTOR, "xpd dlp dln s1p s1n")
    # the delay line's output beside the limiter's, for its swing and edges
    return deck.replace(SAVED, " v(dp,dn) v(dlp,dln)\n")


def trained_code(setup):
    """The delay code that rx_logic finds on the model with the committed parameters of this corner.

    Benches share no results, so the code is not bench model's. The committed parameters are an earlier
    rxlane.characterise run on the lane's cells, so the code can differ from bench model's by a few codes
    once the cells change; the range's ends bound it either way."""
    params = ROOT / "tests" / "cases" / f"params_{setup.corner}.json"
    if not params.is_file():
        raise FileNotFoundError(f"no committed model parameters for corner {setup.corner} ({params})")
    trained = training.train(params, setup.folder / "train")
    if trained["errors"] != 0:
        raise ValueError(f"rx_logic trained with {trained['errors']:g} errors on {params.name}")
    return training.codes(trained)["delay_code"]


def codes_to_run(trained):
    """The trained code, then the range's ends, each once."""
    return list(dict.fromkeys([trained, *ENDS]))


def run_code(setup, title, body, code):
    folder = setup.folder / f"code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice.write_deck(folder / "pd_dly.sp", f"{title}, through the delay line at code {code}",
                            [setup.header, setup.netlist], through_delay_line(body, code))
    try:
        spice.run(deck, folder, timeout=3000)
        return zc.analyse(folder)[0]
    except (spice.SimulationError, ValueError) as error:
        return f"code {code}: {error}"


def main():
    setup = benchenv.corner_setup(bench="pd_dly")
    trained = trained_code(setup)
    codes = codes_to_run(trained)

    source = (ROOT / "benches" / "pd.sp").read_text()
    title, body = source.split("\n", 1)
    body = body.replace("\n.end\n", "\n")
    # one ngspice thread a code; PD_DLY_WORKERS caps them on a shared machine
    workers = min(len(codes), int(os.environ.get("PD_DLY_WORKERS") or len(codes)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(codes, pool.map(lambda code: run_code(setup, title, body, code), codes)))

    # every code that ran is printed before a failed one stops the bench
    print(f"trained_code = {trained}")
    failed = [results[code] for code in codes if isinstance(results[code], str)]
    for code in codes:
        if not isinstance(results[code], str):
            for name, value in results[code].items():
                print(f"code{code}_{name} = {value:.6g}")
    if failed:
        raise ValueError("; ".join(failed))
    worst = max(codes, key=lambda code: results[code]["zc_shift_ui"])
    print(f"worst_code = {worst}")
    print(f"zc_shift_ui = {results[worst]['zc_shift_ui']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, training.ModelError, ValueError, OSError) as error:
        print(f"pd_dly: {error}", file=sys.stderr)
        sys.exit(1)
