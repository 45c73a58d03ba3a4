"""params.json of the lane model from block decks at one corner."""

import argparse
import json
import math
import multiprocessing
import multiprocessing.connection
import os
import resource
import shlex
import sys
import time
from pathlib import Path

from rxlane import benchenv, chanchar, clockchar, delaytab, frontchar, gmlfchar, pdchar, ringchar, spice

ROOT = Path(__file__).resolve().parents[1]
UI = 500e-12
RING_TARGET_HZ = 500e6
SOURCE = "schematic"
NOTES = ("sampler.noise_v_rms is an estimate, sqrt(2 kT / C) with C the gate capacitance of one input "
         "device of the StrongARM 60 ps into an evaluation, not a transient-noise run. "
         "sampler.offset_v is the nominal offset at this corner, the same for all four, with no mismatch. "
         "channel pulses carry the receiver's termination and pads as the R and C a side read from the "
         "pad admittance at 1 to 3 GHz at this corner.")


class CharacterisationError(RuntimeError):
    pass


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# blocks, each run in a process of its own so that its CPU time is its own

def block_common_mode(setup):
    return frontchar.common_mode(setup["header"], setup["netlist"], setup["folder"] / "common_mode", setup["vdd"])


def block_frontend(setup):
    return frontchar.frontend(setup["header"], setup["netlist"], setup["folder"] / "frontend", setup["vdd"])


def block_channel(setup, load):
    return chanchar.characterise(load["r_ohm"], load["c_f"]), {}


def block_delay(setup):
    folder = setup["folder"] / "delay"
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / "delay.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).rsplit(".end", 1)[0]
    deck = spice.write_deck(folder / "delay.sp", lines[0], [setup["header"], setup["netlist"]], body)
    table = folder / delaytab.TABLE
    if table.exists():
        table.unlink()
    spice.run(deck, folder)
    delays = delaytab.read_table(table)
    return {"code_s": [delay * 1e-12 for delay in delays]}, {}


def block_ring(setup):
    return ringchar.params(setup["header"], setup["netlist"], setup["folder"] / "ring", setup["vdd"]), {}


def block_ring_control(setup, band, vctrl):
    tau, delay = ringchar.control_step(setup["header"], setup["netlist"], setup["folder"] / "ring_step", band, vctrl)
    return ringchar.control_params(tau, delay), {}


def block_pd(setup, band, vctrl):
    # one worker inside, since two blocks already run side by side
    figures = {}
    params = pdchar.characterise(setup["header"], setup["netlist"], setup["folder"] / "pd", setup["vdd"], band, vctrl,
                          workers=1, figures=figures)
    return params, figures


def block_gmlf(setup, band, vctrl, common_mode):
    figures = {}
    params = gmlfchar.characterise(setup["header"], setup["netlist"], setup["folder"] / "gmlf", setup["vdd"],
                                   common_mode_v=common_mode, vctrl_v=vctrl, figures=figures, band=band)
    return params, figures


def block_clock_path(setup, band, vctrl):
    return clockchar.clock_path(setup["header"], setup["netlist"], setup["folder"] / "clock_path", setup["vdd"],
                                band, vctrl, setup["temp"])


def block_sampler(setup):
    offset = clockchar.sampler_offset(setup["header"], setup["netlist"], setup["folder"] / "sampler", ROOT)
    return {"offset_v": [offset] * 4}, {}


def _timed(name, function, arguments):
    before = _cpu()
    try:
        figures, check = function(*arguments)
    except Exception as error:  # every failure goes back to the parent with its block named
        message = str(error)
        if not message.startswith(f"{name}:"):
            message = f"{name}: {type(error).__name__}: {message}"
        raise CharacterisationError(message) from None
    return figures, check, _cpu() - before


def ring_point(ring, vdd):
    """Band and vctrl for 500 MHz from the ring's table, vctrl nearest mid range."""
    table = [(entry["band"], vctrl, rate) for entry in ring["bands"]
             for vctrl, rate in zip(entry["vctrl_v"], entry["f_hz"])]
    return ringchar.pick(table, RING_TARGET_HZ, middle=0.5 * vdd)


def _child(sender, name, function, arguments):
    try:
        sender.send(("done", _timed(name, function, arguments)))
    except CharacterisationError as error:
        sender.send(("failed", str(error)))
    finally:
        sender.close()


def run_blocks(setup, workers=2):
    """Every block in a process of its own, at most `workers` at once, the longest first.

    Returns figures, checks and CPU seconds by block. A failed block stops the queue; the blocks
    already running finish before its error is raised."""
    context = multiprocessing.get_context("fork")
    results, checks, cpu = {}, {}, {}
    queue = [("ring", block_ring, (setup,)), ("delay", block_delay, (setup,)),
             ("frontend", block_frontend, (setup,)), ("common_mode", block_common_mode, (setup,)),
             ("sampler", block_sampler, (setup,))]
    running = {}
    failure = None
    while running or (queue and failure is None):
        while queue and failure is None and len(running) < workers:
            name, function, arguments = queue.pop(0)
            receiver, sender = context.Pipe(duplex=False)
            process = context.Process(target=_child, args=(sender, name, function, arguments))
            process.start()
            sender.close()
            running[receiver] = (name, process)
        for receiver in multiprocessing.connection.wait(list(running)):
            name, process = running.pop(receiver)
            try:
                status, payload = receiver.recv()
            except EOFError:
                status, payload = "failed", f"{name}: the worker ended without a result"
            process.join()
            if status == "failed":
                failure = failure or payload
                continue
            figures, check, seconds = payload
            results[name], checks[name], cpu[name] = figures, check, seconds
            if name == "ring":
                try:
                    band, vctrl = ring_point(figures, setup["vdd"])
                except (ValueError, KeyError, TypeError) as error:
                    failure = failure or f"ring: no band for 500 MHz ({error})"
                    continue
                checks["ring"] = {"band": band, "vctrl_v": vctrl}
                queue[:0] = [("pd", block_pd, (setup, band, vctrl)),
                             ("clock_path", block_clock_path, (setup, band, vctrl)),
                             ("ring_control", block_ring_control, (setup, band, vctrl))]
            # the gm's offset is measured with its inputs at the detector's own common mode
            if name == "pd":
                queue.insert(0, ("gmlf", block_gmlf, (setup, checks["ring"]["band"], checks["ring"]["vctrl_v"],
                                                      check["common_mode_v"])))
            if name == "common_mode":
                queue.append(("channel", block_channel, (setup, check)))
    if failure:
        raise CharacterisationError(failure)
    return results, checks, cpu


def _plain(value):
    """A check's figures as JSON values; a figure that is not finite is written as text."""
    if isinstance(value, dict):
        return {str(name): _plain(item) for name, item in value.items()}
    if hasattr(value, "tolist"):
        value = value.tolist()
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (bool, str)) or value is None:
        return value
    try:
        number = float(value)
    except (TypeError, ValueError):
        return str(value)
    if not math.isfinite(number):
        return str(number)
    return int(value) if isinstance(value, int) else number


def assemble(setup, results, checks, cpu, command):
    common_mode = results["common_mode"]
    clock = results["clock_path"]
    params = {
        "format": 1,
        "corner": setup["corner"],
        "vdd": setup["vdd"],
        "temp_c": setup["temp"],
        "source": SOURCE,
        "ui_s": UI,
        "channel": results["channel"],
        "driver": {"swing_v": 1.6},
        "common_mode": common_mode,
        "frontend": results["frontend"],
        "delay": results["delay"],
        "pd": results["pd"],
        "gmlf": results["gmlf"],
        "ring": results["ring"] | results["ring_control"],
        "clock_path": clock,
        "sampler": {"offset_v": results["sampler"]["offset_v"],
                    "noise_v_rms": checks["clock_path"]["sa_ktc_v_rms"]},
        "generated_by": command,
        "notes": NOTES,
        "cpu_s": {name: round(seconds, 2) for name, seconds in sorted(cpu.items())},
        "checks": {name: _plain(check) for name, check in sorted(checks.items()) if check},
    }
    validate(params)
    return params


# keys of doc/model.md: kind, then the length of a list where it is fixed
SCHEMA = {
    "format": int, "corner": str, "vdd": float, "temp_c": float, "source": str, "ui_s": float,
    "channel.dt_s": float, "channel.thru_v": list, "channel.next_v": list,
    "driver.swing_v": float,
    "common_mode.final_v": float, "common_mode.tau_s": float, "common_mode.ctle_min_v": float,
    "frontend.ctle_gain": float, "frontend.ctle_zeros_hz": list, "frontend.ctle_poles_hz": list,
    "frontend.lim_gain": float, "frontend.lim_vsat_v": float, "frontend.lim_poles_hz": list,
    "frontend.latency_s": float,
    "delay.code_s": (list, 64),
    "pd.curve_phase_ui": list, "pd.curve_v": list, "pd.curve_code": int, "pd.curve_rd": int,
    "pd.curve_cs": int, "pd.width_s": float, "pd.t_pg_s": float, "pd.rd_ohm": (list, 4), "pd.cs_f": (list, 4),
    "pd.kpd_v_per_rad": float,
    "gmlf.gm_a_per_v": (list, 4), "gmlf.pole_hz": (list, 4), "gmlf.offset_v": (list, 4), "gmlf.droop_v_per_s": float,
    "gmlf.r_ohm": float, "gmlf.c1_f": float, "gmlf.c2_f": float, "gmlf.reset_v": float, "gmlf.fll_v": float,
    "gmlf.sign": int, "gmlf.vctrl_min_v": float, "gmlf.vctrl_max_v": float,
    "ring.bands": (list, 16), "ring.stage_jitter_s": float, "ring.control_pole_hz": float,
    "ring.control_delay_s": float,
    "clock_path.t_tap_s": float, "clock_path.t_ckbuf_s": float, "clock_path.t_ap_s": float,
    "sampler.offset_v": (list, 4), "sampler.noise_v_rms": float,
}


def _finite(value, key):
    if isinstance(value, bool):
        raise CharacterisationError(f"{key} is a boolean")
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise CharacterisationError(f"{key} is not finite")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{key}[{index}]")
    elif isinstance(value, dict):
        for name, item in value.items():
            _finite(item, f"{key}.{name}")
    elif not isinstance(value, str):
        raise CharacterisationError(f"{key} has type {type(value).__name__}")


def validate(params):
    """Every key of the model's table, of the right kind, length and finite; the error names the key."""
    for key, kind in SCHEMA.items():
        block = key.split(".")[0]
        value = params
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise CharacterisationError(f"{block}: {key} is missing")
            value = value[part]
        kind, length = kind if isinstance(kind, tuple) else (kind, None)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise CharacterisationError(f"{block}: {key} is {type(value).__name__}, not {kind.__name__}")
        if length is not None and len(value) != length:
            raise CharacterisationError(f"{block}: {key} holds {len(value)} entries, not {length}")
        if isinstance(value, list) and not value:
            raise CharacterisationError(f"{block}: {key} is empty")
        _finite(value, key)
    for index, entry in enumerate(params["ring"]["bands"]):
        for name in ("band", "vctrl_v", "f_hz"):
            if name not in entry:
                raise CharacterisationError(f"ring: ring.bands[{index}].{name} is missing")
    if len(params["pd"]["curve_phase_ui"]) != len(params["pd"]["curve_v"]):
        raise CharacterisationError("pd: pd.curve_phase_ui and pd.curve_v differ in length")
    if len(params["channel"]["thru_v"]) != len(params["channel"]["next_v"]):
        raise CharacterisationError("channel: channel.thru_v and channel.next_v differ in length")


def characterise(header, netlist, folder, corner, vdd, temp, workers=2, command=None):
    """params.json's content for one corner, from block decks run in folder."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CharacterisationError(f"setup: no such file {path}")
    setup = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "folder": Path(folder).resolve(),
             "corner": corner, "vdd": float(vdd), "temp": float(temp)}
    setup["folder"].mkdir(parents=True, exist_ok=True)
    command = command or f"rxlane.characterise.characterise(corner={corner})"
    results, checks, cpu = run_blocks(setup, workers)
    return assemble(setup, results, checks, cpu, command)


def flat_netlist(folder):
    """Every lane leaf but rx_lane in one file, flat as signoff writes its netlist.

    The ring's characterisation looks for the detector's .subckt line in the netlist's own text, so a
    netlist of .include lines would leave the ring without its detector load."""
    path = Path(folder) / "cells_flat.spice"
    leaves = sorted(path for path in (ROOT / "lane").glob("*.sp") if path.name != "rx_lane.sp")
    path.write_text("".join(leaf.read_text().rstrip() + "\n" for leaf in leaves))
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="params.json to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    started = time.time()
    command = "python -m rxlane.characterise " + " ".join(shlex.quote(word) for word in argv)
    try:
        setup = benchenv.corner_setup(args.corner, bench="char")
        netlist = os.environ.get("SIGNOFF_NETLIST") or flat_netlist(setup.folder)
        params = characterise(setup.header, netlist, setup.folder, setup.corner, setup.vdd, setup.temp,
                              args.workers, command)
    except (CharacterisationError, FileNotFoundError, ValueError, spice.SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(params, indent=1) + "\n")
    for block in ("common_mode", "frontend", "clock_path"):
        for name, value in params[block].items():
            if isinstance(value, float):
                print(f"{block}.{name} = {value:.6g}")
    print(f"frontend_pulse_peak_error_pct = {params['checks']['frontend']['pulse_peak_error_pct']:.2f}")
    for name, seconds in params["cpu_s"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(params['cpu_s'].values()):.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
