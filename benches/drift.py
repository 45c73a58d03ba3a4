#!/usr/bin/env python3
"""Drift after training: the samplers' place in the eye, trained at one temperature and supply, run at another."""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import benchenv, characterise, drift, training  # noqa: E402
from rxlane.spice import SimulationError  # noqa: E402

CONFIG = ROOT / "corners" / "drift.toml"
PARAMS = ROOT / "build" / "drift" / "params"
CASES = ROOT / "build" / "drift" / "cases"


def characterise_here():
    """The command bench: block decks at signoff's corner, params.json in its folder, the drift terms printed."""
    started = time.time()
    setup = benchenv.corner_setup(bench="drift")
    params = characterise.characterise(setup.header, setup.netlist, setup.folder / "char", setup.corner, setup.vdd,
                                       setup.temp, workers=2,
                                       command=f"benches/drift.py characterise (corner {setup.corner})")
    path = setup.folder / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    found = training.check(path)
    figures = {"stable_zeros": found["stable_zeros"], "stable_zero_ui": found["stable_zero_ui"]}
    figures.update(drift.term_figures(params))
    cover = drift.ring_cover(params, params["checks"]["ring"]["band"])
    figures["band"] = params["checks"]["ring"]["band"]
    figures["vctrl_v"] = cover.vctrl_v
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def corner_names(processes):
    return [f"{process}_{condition}" for process in processes for condition in drift.CONDITIONS]


def characterise_corners(names):
    """Each drift corner through signoff, one at a time, its params.json kept under build/drift/params.

    A corner that fails is reported and the others still run; the step then exits non-zero."""
    PARAMS.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in names:
        log = PARAMS / f"{name}.log"
        kept = PARAMS / f"{name}.json"
        if kept.exists():
            kept.unlink()
        with log.open("w") as handle:
            result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "char", "--corner", name],
                                    cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
        run = ROOT / "build" / "signoff" / "drift.sim.char" / "spec" / "char" / name
        made = run / "params.json"
        if result.returncode != 0 or not made.is_file():
            reason = next((line for line in log.read_text().splitlines() if "exited with" in line), "no params.json")
            print(f"{name}: failed: {reason}", flush=True)
            failed.append(name)
            # signoff empties its folder at the next run, so the failed run's decks and logs are kept
            kept_run = PARAMS / f"{name}_failed"
            shutil.rmtree(kept_run, ignore_errors=True)
            if run.is_dir():
                shutil.copytree(run, kept_run)
            continue
        shutil.copyfile(made, kept)
        print(f"{name}: characterised", flush=True)
    if failed:
        raise SimulationError(f"characterisation failed at {', '.join(failed)}; see their logs in {PARAMS}")


def hold_delays(paths, condition, folder):
    """Each condition's params with the delay table of `condition`, as a delay line that tracks the UI would give."""
    if condition not in paths:
        raise drift.DriftError(f"no parameters at {condition} to hold the delay line at")
    held = drift.load(paths[condition])["delay"]["code_s"]
    moved = {}
    for name, path in paths.items():
        params = drift.with_delay(drift.load(path), held)
        params["notes"] += f" delay.code_s held at {condition}, pd curve moved to match it at its code."
        moved[name] = Path(folder) / "params" / path.name
        moved[name].parent.mkdir(parents=True, exist_ok=True)
        moved[name].write_text(json.dumps(params, indent=1) + "\n")
    return moved


def run_cases(processes, params_folder, folder, hold=None):
    """Train at every condition of a process, run the model at those codes at each other condition."""
    started = time.time()
    figures, rows, missing = {}, [], []
    for process in processes:
        paths = {condition: Path(params_folder) / f"{process}_{condition}.json" for condition in drift.CONDITIONS}
        # a condition that could not be characterised is named and fails the step at the end
        absent = [condition for condition, path in paths.items() if not path.is_file()]
        missing += [f"{process}_{condition}" for condition in absent]
        paths = {condition: path for condition, path in paths.items() if condition not in absent}
        if len(paths) < 2:
            continue
        if hold is not None:
            paths = hold_delays(paths, hold, folder)
        params = {condition: drift.load(path) for condition, path in paths.items()}
        zeros = {condition: training.check(path)["stable_zero_ui"] for condition, path in paths.items()}
        cases = []
        for trained in paths:
            work = Path(folder) / process / trained
            codes = training.codes(training.train(paths[trained], work / "train"))
            offset, _, _ = drift.model_offset(paths[trained], codes, codes["vctrl_v"], work / "self")
            before = drift.terms(params[trained], codes["delay_code"], zeros[trained])

            for run in paths:
                if run == trained:
                    continue
                cover = drift.ring_cover(params[run], codes["band"])
                run_ui, errors, change = None, None, {}
                if cover.on_rail:
                    run_ui, _, errors = drift.model_offset(paths[run], codes, cover.vctrl_v, work / run)
                    after = drift.terms(params[run], codes["delay_code"], zeros[run])
                    change = {name: after[name] - before[name] for name in drift.TERMS}
                    change["curve"] = drift.wrap(change["curve"])
                case = drift.Case(process, trained, run, codes["band"], codes["delay_code"], cover, offset, run_ui,
                                  change)
                cases.append(case)
                rows.append((case, errors))
        worst = drift.worst(cases)
        figures[f"worst_ui_{process}"] = abs(worst.drift_ui)
        figures[f"worst_signed_ui_{process}"] = worst.drift_ui
        # the terms' sum is not wrapped, so it shows a move past half a UI that the eye cannot
        moved = [case for case in cases if case.run_ui is not None]
        figures[f"worst_terms_ui_{process}"] = max(abs(sum(case.terms.values())) for case in moved)
        for name in drift.TERMS:
            figures[f"worst_{name}_ui_{process}"] = max(abs(case.terms[name]) for case in moved)
        figures[f"no_band_cases_{process}"] = sum(case.run_ui is None for case in cases)
        figures[f"outside_30_70_cases_{process}"] = sum(not case.cover.inside for case in cases)
        print(f"# {process}: worst case trained {worst.trained}, run {worst.run}, band {worst.band}, code {worst.code}",
              flush=True)
    judged = [process for process in processes if f"worst_ui_{process}" in figures]
    if judged:
        figures["worst_ui"] = max(figures[f"worst_ui_{process}"] for process in judged)
    figures["budget_ui"] = drift.BUDGET_UI
    figures["wall_s"] = time.time() - started

    write_table(Path(folder) / "cases.csv", rows)
    print("# process trained run band code vctrl_v in_30_70 trained_ui run_ui drift_ui eye_errors "
          + " ".join(f"d_{name}" for name in drift.TERMS) + " d_sum")
    for case, errors in rows:
        print("# " + " ".join(table_row(case, errors)))
    for name, value in figures.items():
        print(f"drift.{name} = {value:.6g}")
    if missing:
        raise drift.DriftError(f"no parameters for {', '.join(missing)}, so their cases were not run")


def table_row(case, errors):
    words = [case.process, case.trained, case.run, str(case.band), str(case.code), f"{case.cover.vctrl_v:.3f}",
             "yes" if case.cover.inside else "no", f"{case.trained_ui:+.3f}"]
    if case.run_ui is None:
        return words + ["no_band"] * (4 + len(drift.TERMS))
    words += [f"{case.run_ui:+.3f}", f"{case.drift_ui:+.3f}", str(errors)]
    words += [f"{case.terms[name]:+.3f}" for name in drift.TERMS]
    return words + [f"{sum(case.terms.values()):+.3f}"]


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = ["process", "trained", "run", "band", "code", "vctrl_v", "in_30_70", "trained_ui", "run_ui", "drift_ui",
              "eye_errors"] + [f"d_{name}" for name in drift.TERMS] + ["d_sum"]
    path.write_text(",".join(header) + "\n" + "".join(",".join(table_row(*row)) + "\n" for row in rows))


def transistor_check(trained_path, run_path, corner, folder):
    """The transistor lane at a locked corner with the codes the logic found on another condition's model.

    The model is run beside it on the same bits, so both sample offsets are printed, and the drift is
    taken against the model's offset at the training condition."""
    sys.path.insert(0, str(ROOT / "benches"))
    import lane as lane_bench  # noqa: E402

    started = time.time()
    setup = benchenv.corner_setup(corner, bench="drift_lane")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_params = drift.load(run_path)
    if (run_params["vdd"], run_params["temp_c"]) != (setup.vdd, setup.temp):
        raise drift.DriftError(f"{run_path} is at {run_params['vdd']} V and {run_params['temp_c']} C, "
                               f"not at corner {corner}")

    # codes from the training condition, and the model's offset there
    codes = training.codes(training.train(trained_path, folder / "train"))
    trained_ui, _, _ = drift.model_offset(trained_path, codes, codes["vctrl_v"], folder / "trained")
    cover = drift.ring_cover(run_params, codes["band"])
    if not cover.on_rail:
        raise drift.DriftError(f"band {codes['band']} needs vctrl {cover.vctrl_v:.3f} V at {corner}, off the rail")

    # the model at the run condition hands off to the transistors, as bench lane does
    shutil.copyfile(run_path, folder / "params.json")
    running = dict(codes, vctrl_v=cover.vctrl_v)
    total = lane_bench.SETTLE_BITS + lane_bench.COMPARE_BITS + lane_bench.TAIL_BITS
    bits = lane_bench.prbs.prbs7(total, lane_bench.VICTIM_SEED)
    aggressor = lane_bench.prbs.prbs15(total, lane_bench.AGGRESSOR_SEED)
    handoff, model, _ = lane_bench.model_eye(folder, run_params, running, bits)
    initial = lane_bench.lanedeck.ring_state(handoff["handoff.ring_phase_rad"])
    initial.update(lane_bench.lanedeck.vctrl_state(handoff["handoff.vctrl_v"], handoff["handoff.vz_v"]))
    controls = lane_bench.lanedeck.codes_from(codes["band"], codes["delay_code"], pd_en=True, rd=codes["rd"],
                                              cs=codes["cs"], gm=codes["gm"])
    stop = lane_bench.lanedeck.DRIVER_START + (total + 24) * lane_bench.UI
    deck = lane_bench.lanedeck.write(folder, "lane", setup.header, setup.netlist, setup.vdd, controls, initial, bits,
                                     aggressor, stop)
    lane_bench.spice.run(deck, folder, timeout=7200)
    data = lane_bench.spice.read_wrdata(folder / "lane.txt")
    figures = lane_bench.measure(folder, data, setup.vdd, corner, False,
                                 aperture=run_params["clock_path"]["t_ap_s"])

    figures["model_sample_offset_ui"] = -model.centre / lane_bench.UI
    figures["model_eye_errors"] = handoff["model.eye_errors"]
    figures["trained_model_offset_ui"] = trained_ui
    figures["drift_ui"] = drift.drift(trained_ui, figures["sample_offset_ui"])
    figures["model_drift_ui"] = drift.drift(trained_ui, figures["model_sample_offset_ui"])
    figures.update({f"code_{name}": value for name, value in running.items()})
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"lane.{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    sub.add_parser("characterise", help="command bench of corners/drift.toml")
    corners = sub.add_parser("corners", help="characterise drift corners through signoff, one at a time")
    corners.add_argument("--process", nargs="+", default=list(drift.PROCESSES), choices=drift.PROCESSES)
    corners.add_argument("--only", nargs="+", help="corner names, e.g. ss_hot_low")
    cases = sub.add_parser("cases", help="train at each condition, run at the others, print the drift")
    cases.add_argument("--process", nargs="+", default=list(drift.PROCESSES), choices=drift.PROCESSES)
    cases.add_argument("--params", type=Path, default=PARAMS)
    cases.add_argument("--folder", type=Path, default=CASES)
    cases.add_argument("--hold-delay", choices=drift.CONDITIONS, help="hold every delay table at this condition's")
    check = sub.add_parser("transistor", help="the transistor lane at a locked corner with codes trained elsewhere")
    check.add_argument("--trained", type=Path, required=True, help="params.json of the training condition")
    check.add_argument("--run", type=Path, required=True, help="params.json of the run condition")
    check.add_argument("--corner", required=True, choices=sorted(benchenv.CORNERS), help="the run condition's corner")
    check.add_argument("--folder", type=Path, default=ROOT / "build" / "drift" / "transistor")
    args = parser.parse_args()

    if args.step == "characterise":
        characterise_here()
    elif args.step == "transistor":
        transistor_check(args.trained, args.run, args.corner, args.folder)
    elif args.step == "corners":
        characterise_corners(args.only or corner_names(args.process))
    else:
        run_cases(args.process, args.params, args.folder, args.hold_delay)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, characterise.CharacterisationError, training.ModelError, drift.DriftError, ValueError,
            OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
