#!/usr/bin/env python3
"""Model bench: characterise the blocks at the corner, train rx_logic on the model, then a long run."""

import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import benchenv, characterise, training  # noqa: E402
from rxlane.spice import SimulationError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args()
    started = time.time()
    setup = benchenv.corner_setup(args.corner)

    # block decks at the corner
    params = characterise.characterise(setup.header, setup.netlist, setup.folder / "char", setup.corner,
                                       setup.vdd, setup.temp, workers=2)
    path = setup.folder / "params.json"
    path.write_text(json.dumps(params, indent=1))
    figures = {"characterise_s": time.time() - started}

    # detector curve with the gm offset: one stable zero and restoring range on both sides
    figures.update(training.check(path))

    # bring-up from reset values, then the long run
    trace = setup.folder / "training.csv"
    trained = training.train(path, setup.folder / "train", trace=trace)
    figures.update(trained)
    codes = training.codes(trained)

    # loop, jitter tolerance and clock jitter at the codes found
    figures.update(training.loop(path, codes))
    tolerance, assumed = training.jtol(path, codes)
    figures.update(tolerance)
    jitter, more = training.clock_jitter(path, codes)
    figures.update(jitter)

    if setup.corner == "tt" and not args.no_plot:
        training.plot(trace, ROOT / "doc" / "training_tt.png", title="rx_logic training on the model, tt")
    figures["wall_s"] = time.time() - started
    for line in assumed + more:
        print(f"# {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, training.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
