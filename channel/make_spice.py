#!/usr/bin/env python3
"""Writes channel/channel.sp, the SPICE realisation of the channel model."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

if __package__:
    from . import channel as model
else:
    import channel as model

Z0 = model.Z0
HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "channel.sp"

# fit band and weight of the loss networks
FIT_FREQUENCIES = np.concatenate([np.logspace(6, 9, 60, endpoint=False), np.linspace(1e9, 20e9, 200)])
WEIGHT_CORNER = 8e9

# The fitted T-line delay starts from the phase delay here. The loss networks
# add the extra low-frequency delay of skin inductance and dielectric dispersion.
F_DELAY = 30e9

SECTIONS = 5
BREAKOUT_SECTIONS = 8


@dataclasses.dataclass(frozen=True)
class Piece:
    name: str
    line: model.Line
    lumps: int


@dataclasses.dataclass
class LossNetwork:
    """Za = R0 + sum of (R_k || L_k) in a constant-resistance bridged T, so S21 = Z0 / (Z0 + Za)."""

    r0: float
    resistors: np.ndarray
    inductors: np.ndarray

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
        sections = self.resistors * s * self.inductors / (self.resistors + s * self.inductors)
        return self.r0 + sections.sum(axis=1)

    def s21(self, f):
        return Z0 / (Z0 + self.impedance(f))


def phase_delay_per_metre(line, f):
    gamma = np.sqrt(line.series(np.array([f])) * line.shunt(np.array([f])))[0]
    return gamma.imag / (2 * np.pi * f)


def piece_s21(line, f):
    return model.abcd_to_s(model.line_abcd(line, f))[:, 1, 0]


def lump_target(s21, f, delay, lumps):
    """S21 of one of `lumps` equal loss networks: the n-th root of S21 with the T lines' delay taken out."""
    residual = s21 * np.exp(2j * np.pi * f * delay)
    log_transfer = np.log(np.abs(residual)) + 1j * np.unwrap(np.angle(residual))
    return np.exp(log_transfer / lumps)


def _basis(f, poles):
    s = 2j * np.pi * f[:, None]
    return np.hstack([np.ones((f.size, 1)), (s / poles) / (1 + s / poles)])


def fit_piece(line, lumps, f=FIT_FREQUENCIES, sections=SECTIONS):
    """Fit the T-line delay per metre and one loss network (R0 and R_k || L_k sections).

    The error is relative in S21.  The delay is a free parameter because the
    bridged T cannot add delay without loss: a few per cent of delay too much or
    too little in the T lines costs several per cent of fit.
    """
    s21 = piece_s21(line, f)
    reference = phase_delay_per_metre(line, F_DELAY)
    weight_shape = 1 / np.sqrt(1 + (f / WEIGHT_CORNER) ** 4)

    def solve(parameters):
        delay = reference * parameters[-1]
        target = lump_target(s21, f, delay * line.length, lumps)
        impedance = Z0 * (1 / target - 1)
        weight = weight_shape / np.abs(1 + impedance / Z0)
        basis = _basis(f, 2 * np.pi * np.exp(parameters[:-1])) * weight[:, None]
        rows = np.vstack([basis.real, basis.imag])
        wanted = np.concatenate([(impedance * weight).real, (impedance * weight).imag])
        values, _ = nnls(rows, wanted)
        return values, rows @ values - wanted, target

    start = np.append(np.log(np.logspace(7, 10.3, sections)), 1.0)
    lower = np.append(np.full(sections, np.log(1e5)), 0.9)
    upper = np.append(np.full(sections, np.log(1e12)), 1.1)
    fit = least_squares(lambda p: solve(p)[1], start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12)
    values, _, target = solve(fit.x)
    poles = 2 * np.pi * np.exp(fit.x[:-1])
    resistors = values[1:]
    keep = resistors > 1e-6
    network = LossNetwork(r0=values[0], resistors=resistors[keep], inductors=resistors[keep] / poles[keep])
    error = np.abs(network.s21(f) / target - 1)
    return network, reference * fit.x[-1], float(error[f <= 5e9].max())


def pieces(scale=None):
    scale = model.cable_scale() if scale is None else scale
    return [
        Piece("trace_far", model.TRACE, 1),
        Piece("cable", model.cable(scale), 4),
        Piece("trace_rx", model.TRACE, 1),
    ]


@dataclasses.dataclass
class Fit:
    piece: Piece
    network: LossNetwork
    delay: float
    error: float


def fit_all(scale=None):
    fits = {}
    for piece in pieces(scale):
        network, delay, error = fit_piece(piece.line, piece.lumps)
        fits[piece.name] = Fit(piece, network, delay, error)
    return fits


def _value(x):
    return f"{x:.6g}"


def loss_network_subckt(name, network):
    lines = [f".subckt {name} a b"]

    # bridged T
    lines.append(f"Rarm1 a m {_value(Z0)}")
    lines.append(f"Rarm2 m b {_value(Z0)}")

    # Za between the ports
    nodes = ["a"] + [f"z{k}" for k in range(1, len(network.resistors))] + ["b"]
    if network.r0 > 1e-6:
        nodes[0] = "z0"
        lines.append(f"Rza0 a z0 {_value(network.r0)}")
    for k, (r, l) in enumerate(zip(network.resistors, network.inductors)):
        lines.append(f"Rza{k + 1} {nodes[k]} {nodes[k + 1]} {_value(r)}")
        lines.append(f"Lza{k + 1} {nodes[k]} {nodes[k + 1]} {_value(l)}")

    # Zb = Z0^2 / Za from the midpoint to ground
    if network.r0 > 1e-6:
        lines.append(f"Rzb0 m 0 {_value(Z0 ** 2 / network.r0)}")
    for k, (r, l) in enumerate(zip(network.resistors, network.inductors)):
        lines.append(f"Rzb{k + 1} m y{k + 1} {_value(Z0 ** 2 / r)}")
        lines.append(f"Czb{k + 1} y{k + 1} 0 {_value(l / Z0 ** 2)}")
    lines.append(".ends")
    return lines


def line_subckt(name, fit, lump, length):
    """Lossless T lines carrying the delay, a loss network in the middle of every 1/lumps of the length."""
    lumps = fit.piece.lumps
    delay = fit.delay * length / lumps
    lines = [f".subckt {name} a b"]
    nodes = ["a"]
    for k in range(lumps):
        nodes += [f"l{k}", f"r{k}"]
    nodes.append("b")
    for k in range(lumps + 1):
        share = 0.5 if k in (0, lumps) else 1.0
        lines.append(f"T{k} {nodes[2 * k]} 0 {nodes[2 * k + 1]} 0 Z0={_value(Z0)} TD={_value(share * delay)} rel=10")
        if k < lumps:
            lines.append(f"X{k} {nodes[2 * k + 1]} {nodes[2 * k + 2]} {lump}")
    lines.append(".ends")
    return lines


def breakout_subckt(delay_per_metre, sections=BREAKOUT_SECTIONS):
    """Lossless coupled ladder of the four breakout legs.

    The victim's 20 mm of loss sits in trace_rx's loss network. The aggressor's
    is left out, which moves NEXT by less than 0.6 dB below 2 GHz.
    """
    delay = delay_per_metre * model.BREAKOUT_LENGTH / sections
    inductance = Z0 * delay
    capacitance = delay / Z0
    legs = ["ap", "an", "vp", "vn"]
    ports = "vp0 vn0 vp{0} vn{0} ap{0} an{0}".format(sections)
    lines = [f".subckt chan_breakout {ports}"]

    # aggressor far end
    lines.append("Raterm_p ap0 0 50")
    lines.append("Raterm_n an0 0 50")

    for k in range(sections + 1):
        share = 0.5 if k in (0, sections) else 1.0
        for index, leg in enumerate(legs):
            neighbours = (index > 0) + (index < len(legs) - 1)
            ground = share * capacitance * (1 - model.K_C * neighbours)
            lines.append(f"Cg{leg}{k} {leg}{k} 0 {_value(ground)}")
        for left, right in zip(legs, legs[1:]):
            lines.append(f"Cm{left}{right}{k} {left}{k} {right}{k} {_value(share * model.K_C * capacitance)}")
    for k in range(sections):
        for leg in legs:
            lines.append(f"L{leg}{k} {leg}{k} {leg}{k + 1} {_value(inductance)}")
        # Zero couplings complete the set, so that ngspice does not warn on every section.
        for first in range(len(legs)):
            for second in range(first + 1, len(legs)):
                left, right = legs[first], legs[second]
                coupling = model.K_L if second == first + 1 else 0
                lines.append(f"K{left}{right}{k} L{left}{k} L{right}{k} {_value(coupling)}")
    lines.append(".ends")
    return lines


def link_subckt(name, ac_coupled):
    lines = [f".subckt {name} vtxp vtxn vrxp vrxn atxp atxn"]
    for leg in ("p", "n"):
        lines.append(f"Xtf{leg} vtx{leg} cf{leg} chan_trace_far")
        lines.append(f"Xcf{leg} cf{leg} ca{leg} chan_connector")
        lines.append(f"Xca{leg} ca{leg} cr{leg} chan_cable")
        lines.append(f"Xcr{leg} cr{leg} ac{leg} chan_connector")
        lines.append(f"Xtr{leg} ac{leg} bo{leg} chan_trace_rx")
    if not ac_coupled:
        lines.append("Xbo bop bon vrxp vrxn atxp atxn chan_breakout")
        lines.append(".ends")
        return lines

    # The fitted loss networks shunt DC to ground, so the coupling capacitors sit after the last of
    # them, at the end of the receive trace: ahead of them they would pull the pads' common mode low.
    lines.append("Xbo bop bon rxp rxn atxp atxn chan_breakout")
    for leg in ("p", "n"):
        lines.append(f"Cac{leg} rx{leg} vrx{leg} {_value(model.AC_CAP)}")
    lines.append(".ends")
    return lines


def netlist(scale=None, fits=None):
    scale = model.cable_scale() if scale is None else scale
    fits = fit_all(scale) if fits is None else fits
    out = [
        "* Bench channel, generated by channel/make_spice.py: do not edit by hand",
        f"* cable loss scale {scale:.4f}; loss networks fitted within "
        + ", ".join(f"{name} {100 * fit.error:.2f} %" for name, fit in fits.items())
        + " of the model's S21 up to 5 GHz",
        "",
    ]

    c = model.CONNECTOR
    out += [
        "* connector, one leg",
        ".subckt chan_connector a b",
        f"La a m {_value(c.l_half)}",
        f"Cm m 0 {_value(c.c)}",
        f"Lb m b {_value(c.l_half)}",
        ".ends",
        "",
    ]

    for name, fit in fits.items():
        length = fit.piece.line.length
        if name == "trace_rx":
            length -= model.BREAKOUT_LENGTH
        out.append(f"* {name}, one leg, {fit.piece.lumps} loss network(s)")
        out += loss_network_subckt(f"chan_{name}_loss", fit.network)
        out += line_subckt(f"chan_{name}", fit, f"chan_{name}_loss", length)
        out.append("")

    out.append("* breakout: legs ap an vp vn in a row, adjacent legs coupled")
    out += breakout_subckt(fits["trace_rx"].delay)
    out.append("")
    out += link_subckt("chan_link", ac_coupled=True)
    out.append("")
    out += link_subckt("chan_link_dc", ac_coupled=False)
    return "\n".join(out) + "\n"


def node_count(text, top):
    """Nodes of `top` once flattened, ground excluded, ports included."""
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)

    def internal(name):
        body = subckts[name]
        nodes, count = set(), 0
        for words in body["elements"]:
            kind = words[0][0].upper()
            if kind == "K":
                continue
            if kind == "X":
                nodes.update(words[1:-1])
                count += internal(words[-1])
            elif kind == "T":
                nodes.update(words[1:5])
            else:
                nodes.update(words[1:3])
        nodes -= set(body["ports"]) | {"0"}
        return count + len(nodes)

    return len(subckts[top]["ports"]) + internal(top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    fits = fit_all()
    text = netlist(fits=fits)
    Path(args.output).write_text(text)
    print(f"chan_link_nodes = {node_count(text, 'chan_link')}")
    for name, fit in fits.items():
        print(f"{name}_fit_error_pct = {100 * fit.error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
