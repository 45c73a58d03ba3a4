"""Layout of pd: devices in rows, a band of met1 tracks and a channel of met3 tracks over each row, met4 risers."""
import pathlib
import statistics
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "lane" / "pd.sp"
OUTPUT = ROOT / "build" / "layout" / "pd.gds"

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
          "rpm": (86, 20), "polyres": (66, 13), "m1label": (68, 5), "m3label": (70, 5)}

# pitches in um
PIN = 0.52          # between neighbouring pins of a row
TRACK = 1.0         # met3 tracks in a channel
BAND = 0.8         # met1 tracks over a row
RISER = 1.0         # met4 risers
SEGMENT = 20.0      # longest straight resistor body
HEAD = 2.16         # resistor head, poly beyond the body
BIASES = ("vbn", "nb", "vbp", "b0", "b1", "b2", "b3", "vctrl", "rd0", "rd1", "cs0", "cs1")

# Rows from the bottom: kind (c MIM, m transistors and resistors) and the instances they hold, in order. A
# helper's devices follow ORDER, in islands of one type. The switches sit between the followers that drive them,
# so f1 and f3 stay on the band, and the window and gate rows are placed alike.
ROWS = [
    ("c", ["xl1p", "xl1n", "xcs1a", "xcs2a", "xcs2b", "xcs1b", "xl3p", "xl3n"]),
    ("m", ["xrdp0", "xrdp1", "xrdp2", "xkp1", "xkp2", "xk1", "xk2", "xkn2", "xkn1", "xrdn2", "xrdn1", "xrdn0"]),
    ("m", ["xt1", "xf1p", "xf1n", "xsp0", "xsn2", "xsn0", "xsp2", "xsp1", "xsn3", "xsn1", "xsp3", "xf3n", "xf3p", "xt3"]),
    ("m", ["~xg0", "~xw0", "xw1", "xg1"]),
    ("m", ["~xg2", "~xw2", "xw3", "xg3"]),
    ("m", ["xcw2b", "xcw2", "xcw4", "xcw4b"]),
    ("m", ["xt2", "xpx", "xpb1", "xpb2", "xt4"]),
    ("m", ["xca", "xcab", "xcb", "xcbb"]),
    ("m", ["xd2"]),
    ("m", ["xd1"]),
    ("m", ["xd0", "xdb"]),
]

ORDER = {
    "pd_tap": ["xra1 xra2 xrs", "xta xm1 xm2 xtb", "xrb2 xrb1"],
    "pd_follower": ["xm1 xt"],
    "pd_nor2": ["xmna xmnb", "xmpb xmpa"],
    "pd_nand2": ["xmna xmnb", "xmpb xmpa"],
    "pd_inv": ["xmn", "xmp"],
    "pd_xnor": ["xmn2 xmn1 xmn3 xmn4", "xmp2 xmp1 xmp3 xmp4"],
    "pd_c2c": ["xi2n xi1n xm2 xt xm1", "xm3 xm4 xi1p xi2p"],
    "pd_dbias": ["xr1a xr1b xr1c xr1d xr1e xr1f xr1g xr1h xr1i xr1j", "xm3 xm4 xm6 xm5", "xm7 xm1 xm2",
                 "xr2a xr2b xr2c xr2d xr2e xr2f"],
    "pd_dcell": ["xhp3 xhp2 xhp1 xhp0", "xkp3 xkp2 xkp1 xkp0 xcp3 xcp2 xcp1 xcp0", "xm3 xm4 xxp",
                 "xdp xm2 xm7 xm1 xdn", "xxn xm6 xm5", "xcn0 xcn1 xcn2 xcn3 xkn0 xkn1 xkn2 xkn3", "xhn0 xhn1 xhn2 xhn3"],
}


def grid(value):
    return round(value / 0.005) * 0.005


# schematic

def read_subcircuits(path):
    found, current = {}, None
    for raw in path.read_text().splitlines():
        words = raw.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = ([w for w in words[2:] if "=" not in w],
                                         dict(w.split("=", 1) for w in words[2:] if "=" in w), [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            current[2].append(words)
    return found


def value(text, params):
    return float(eval(text.strip("{}"), {}, params)) if text.startswith("{") else float(text)


def flatten(found):
    devices = []
    ports = found["pd"][0]

    def walk(name, prefix, nets, params):
        for words in found[name][2]:
            terms = [w for w in words[1:] if "=" not in w]
            given = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model, terms = terms[-1], [nets(t) for t in terms[:-1]]
            path = prefix + words[0].lower()
            if model in found:
                inner_ports, defaults, _ = found[model]
                inner = {k: value(v, params) for k, v in defaults.items()} | {k: value(v, params) for k, v in given.items()}
                mapping = dict(zip(inner_ports, terms))
                walk(model, path + ".", lambda t, m=mapping, p=path: m.get(t, f"{p}_{t}"), inner)
                continue
            kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p",
                    "sky130_fd_pr__res_high_po": "r", "sky130_fd_pr__cap_mim_m3_1": "c"}[model]
            sizes = {k: value(v, params) for k, v in given.items() if k in ("w", "l", "nf")}
            devices.append({"name": path, "kind": kind, "nets": terms, "cell": name, **sizes})

    walk("pd", "", lambda t: t, {})
    for device in devices:
        body = {"n": "vss", "p": "vdd", "r": "vss"}.get(device["kind"])
        if body and device["nets"][-1] != body:
            sys.exit(f"{device['name']}: body on {device['nets'][-1]}, drawn on {body}")
    return ports, devices


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pd")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pins = []      # [net, x, y, row, cut, used]

    def box(self, layer, x1, y1, x2, y2):
        nm = [round(grid(v) * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
        self.top.shapes(self.index[layer]).insert(db.Box(*nm))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y, layer):
        self.top.shapes(self.index[layer]).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))

    def pin(self, net, x, y, row, cut="via1"):
        self.pins.append([net, x, y, row, cut, True])
        return self.pins[-1]

    def pads(self):
        """A used pin gets its cut and met2 pad; a pin joined to its neighbour keeps only its met1."""
        for net, x, y, row, cut, used in self.pins:
            if cut == "via1":
                self.square("m1", x, y, 0.16)
            if used:
                self.square(cut, x, y, 0.075 if cut == "via1" else 0.1)
                self.square("m2", x, y, 0.185 if cut == "via2" else 0.16)


def contacts(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / (size + space) + 1e-6) + 1)
    first = grid((start + stop - (count - 1) * (size + space)) / 2)
    return [first + i * (size + space) for i in range(count)]


def mos(d, device, xg, y0, w, row, rail, flip=False):
    """One finger, gate vertical; gate, drain and source pins above it at PIN apart, or the tap rail at y rail.
    The source is on the left unless flipped. Returns the gate pin and the left and right pins (None on the rail)."""
    l, sd = device["l"], 0.29
    supply = "vss" if device["kind"] == "n" else "vdd"
    x0, x1 = xg - l / 2 - sd, xg + l / 2 + sd
    d.box("diff", x0, y0, x1, y0 + w)
    yg = y0 + w + 0.45
    d.box("poly", xg - l / 2, y0 - 0.13, xg + l / 2, yg)
    d.box("poly", xg - 0.165, yg - 0.135, xg + 0.165, yg + 0.135)
    d.square("licon", xg, yg, 0.085)
    d.square("npc", xg, yg, 0.185)
    d.box("li", xg - 0.085, yg - 0.175, xg + 0.085, yg + 0.175)
    d.square("mcon", xg, yg, 0.085)
    drain, gate, source = device["nets"][:3]
    left, right = (drain, source) if flip else (source, drain)
    found = [d.pin(gate, xg, yg, row)]
    for xc, xp, net in ((x0 + 0.145, xg - PIN, left), (x1 - 0.145, xg + PIN, right)):
        cuts = contacts(y0 + 0.06, y0 + w - 0.06, 0.17, 0.17)
        cons = contacts(y0 + 0.06, y0 + w - 0.06, 0.17, 0.19)
        for y in cuts:
            d.square("licon", xc, y, 0.085)
        d.box("li", xc - 0.085, min(cuts[0] - 0.165, cons[0] - 0.085), xc + 0.085, max(cuts[-1] + 0.165, cons[-1] + 0.085))
        # li carries the finger; one mcon at the end nearer its metal keeps met1 off the gate's side
        if net == supply:
            d.square("mcon", xc, cons[0], 0.085)
            d.box("m1", xc - 0.115, rail, xc + 0.115, cons[0] + 0.145)
            found.append(None)
            continue
        d.square("mcon", xc, cons[-1], 0.085)
        top = cons[-1] + 0.145
        d.box("m1", min(xc, xp) - 0.115, top - 0.29, max(xc, xp) + 0.115, top)
        d.box("m1", xp - 0.115, top - 0.29, xp + 0.115, yg)
        found.append(d.pin(net, xp, yg, row))
    return found, yg


def islands(members):
    """Consecutive fingers of one type, each finger as (device, width)."""
    found = []
    for device in members:
        for _ in range(int(device.get("nf", 1))):
            if not found or found[-1][0] != device["kind"]:
                found.append((device["kind"], []))
            found[-1][1].append((device, device["w"] / int(device.get("nf", 1))))
    return found


def mos_row(d, members, rb, row):
    """Islands of nfets, pfets and resistors; a transistor island has a tap strip of its own. Returns the row's
    top and right end."""
    groups = islands(members)
    # fingers hang from one line, so every pin sits just under the band
    # The transistors and their taps rise to the resistors' top heads, which keeps the stubs short in rows with
    # long resistors.
    widest = max((w for kind, fingers in groups if kind in "np" for _, w in fingers), default=0)
    longest = max((device["l"] for kind, fingers in groups if kind == "r" for device, _ in fingers), default=0)
    y_top = max(rb + 0.75 + widest, rb + 0.3 + 1.5 * HEAD + longest - 0.45)
    rt = y_top - 0.75 - widest
    rail = rt + 0.09
    x, top, spans = 0.0, rb + 1.0, []
    # an island's side is outer at the row's ends and beside resistors; between nfets and pfets the taps keep off
    # the well edge
    outer = [(i == 0 or groups[i - 1][0] == "r", i == len(groups) - 1 or groups[i + 1][0] == "r")
             for i in range(len(groups))]
    for i, (kind, fingers) in enumerate(groups):
        left = x
        if kind == "r":
            right, res_top = resistors(d, [device for device, _ in fingers], left + 1.5, rb + 0.3 + HEAD, row)
            resistor_implants(d, left + 1.5, right, rb + 0.3, res_top)
            top, x = max(top, res_top), right + 1.5
            spans.append((kind, left, x, None, 0))
            continue
        inset = 0 if outer[i][0] else (0.2 if kind == "n" else 0.65)
        x_tap = x + inset + 0.3
        xg, last_half, last = None, None, None
        for device, w in fingers:
            half = device["l"] / 2 + 0.29
            step = 3 * PIN if last_half is None or half + last_half + 0.3 <= 3 * PIN else last_half + half + 0.3
            xg = x_tap + 2 * PIN + 0.03 if xg is None else xg + step
            drain = device["nets"][0]
            flip = last is not None and last[2] is not None and last[2][0] == drain
            pins, yg = mos(d, device, xg, y_top - w, w, row, rail, flip)
            if last is not None and last[0][0] == pins[0][0]:
                # equal gates side by side share one pin through an li bar
                d.box("li", last[0][1], yg - 0.085, xg, yg + 0.085)
                pins[0][5] = False
            if last is not None and last[2] is not None and pins[1] is not None and last[2][0] == pins[1][0] \
                    and step == 3 * PIN:
                d.box("m1", last[2][1], yg - 0.16, pins[1][1], yg + 0.16)
                pins[1][5] = False
            if pins[2] is not None and pins[2][0] == pins[0][0]:
                d.box("m1", xg, yg - 0.16, xg + PIN, yg + 0.16)
                pins[2][5] = False
            if pins[1] is not None and pins[1][0] == pins[0][0] and pins[0][5]:
                d.box("m1", xg - PIN, yg - 0.16, xg, yg + 0.16)
                pins[0][5] = False
            last_half, top, last = half, max(top, yg + 0.16), pins
        x = xg + max(PIN + 0.16, last_half) + 0.75
        spans.append((kind, left, x, x_tap, inset))
    for i, (kind, left, right, x_tap, inset) in enumerate(spans):
        if kind == "r":
            continue
        supply, tap_implant, device_implant = ("vss", "psdm", "nsdm") if kind == "n" else ("vdd", "nsdm", "psdm")
        first, last = outer[i]
        tap_left, tap_right = left + inset, right - (0 if last else (0.2 if kind == "n" else 0.65))
        d.box("tap", tap_left, rt, tap_right, rt + 0.41)
        for xc in contacts(tap_left + 0.1, tap_right - 0.1, 0.17, 0.55):
            d.square("licon", xc, rt + 0.205, 0.085)
            d.square("mcon", xc, rt + 0.205, 0.085)
        d.box("li", tap_left + 0.02, rt + 0.12, tap_right - 0.02, rt + 0.29)
        d.box("m1", tap_left + 0.02, rail, tap_right - 0.02, rt + 0.32)
        d.pin(supply, x_tap, rt + 0.205, row)
        # at a well edge the tap implants step 0.5 um into the other island, so like implants join along an edge
        step = -0.5 if kind == "n" else 0.5
        implant_left = left - 0.125 if first else left + step
        implant_right = right + 0.125 if last else right - step
        d.box(tap_implant, implant_left, rt - 0.125, implant_right, rt + 0.535)
        d.box(device_implant, left - 0.125 * first, rt + 0.535, right + 0.125 * last, y_top + 0.3)
        if kind == "p":
            d.box("nwell", left - 0.3 * first, rt - 0.2, right + 0.3 * last, y_top + 0.2)
    return top + 0.2, x


def quiet(net):
    return net in ("vdd", "vss", "rp1", "rn1", "rp2", "rn2") or net.endswith(("_ra", "_rb")) or net.startswith("xdb_")


def resistors(d, devices, x, y0, row):
    """Straight bodies side by side from x, bodies starting at y0; r0 on the top head, r1 on the bottom one with
    its stub over the body. Returns the right end and the top."""
    top = y0
    for device in devices:
        w, length = device["w"], device["l"]
        if length > SEGMENT:
            sys.exit(f"{device['name']}: a {length} um body is longer than a segment")
        xc = x + w / 2
        d.box("polyres", x, y0, x + w, y0 + length)
        d.box("poly", x, y0 - HEAD, x + w, y0 + length + HEAD)
        for h in (y0 - HEAD, y0 + length):
            for xs in contacts(x + 0.08, x + w - 0.08, 0.19, 0.35):
                d.box("licon", xs - 0.095, h + 0.08, xs + 0.095, h + 2.08)
            d.box("li", x, h, x + w, h + HEAD)
            for xs in contacts(x, x + w, 0.17, 0.19):
                for ys in contacts(h + 0.25, h + HEAD - 0.25, 0.17, 0.27):
                    d.square("mcon", xs, ys, 0.085)
            d.box("m1", min(x, xc - 0.42), h + 0.1, max(x + w, xc + 0.42), h + HEAD - 0.1)
        # the quieter end takes the bottom head, whose stub runs the body's length
        r0, r1 = device["nets"][:2]
        if quiet(r0) and not quiet(r1):
            r0, r1 = r1, r0
        d.pin(r0, xc + 0.26, y0 + length + HEAD / 2, row)
        d.pin(r1, xc - 0.26, y0 - HEAD / 2, row)
        top = max(top, y0 + length + HEAD)
        x += max(w, 0.84) + 0.6
    return x - 0.6, top


def resistor_implants(d, left, right, bottom, top):
    for layer, grow in (("npc", 0.1), ("psdm", 0.2), ("rpm", 0.2)):
        d.box(layer, left - grow, bottom - grow, right + grow, top + grow)


def mim_row(d, devices, rb, row):
    """Top plate through met4 to a met3 landing, bottom plate up on its own met3; both land 1.6 um clear of capm."""
    x, top = 0.4, rb
    for device in devices:
        w, l = device["w"], device["l"]
        y0 = rb + 0.4
        yi = y0 + l + 1.6
        top_plate, bottom_plate = device["nets"][:2]
        d.box("capm", x, y0, x + w, y0 + l)
        d.box("m3", x - 0.14, y0 - 0.14, x + w + 0.14, y0 + l + 0.14)
        for xv in contacts(x + 0.5, x + w - 0.5, 0.2, 1.0):
            for yv in contacts(y0 + 0.5, y0 + l - 0.5, 0.2, 1.0):
                d.square("via3", xv, yv, 0.1)
        d.box("m4", x + 0.2, y0 + 0.2, x + w - 0.2, y0 + l - 0.2)
        xt = x + w - 0.6
        d.box("m4", xt - 0.2, y0 + l - 0.5, xt + 0.2, yi + 0.65)
        d.box("m3", xt - 0.2, yi - 0.2, xt + 0.2, yi + 0.65)
        d.square("via3", xt, yi + 0.4, 0.1)
        d.pin(top_plate, xt, yi, row, "via2")
        d.box("m3", x - 0.14, y0 + l, x + 0.3, yi + 0.2)
        d.pin(bottom_plate, x + 0.08, yi, row, "via2")
        top = max(top, yi + 0.7)
        x += w + 1.6
    return top + 0.3, x


def partner(net):
    """The other half of a differential pair, or None."""
    if net.endswith(("p", "n")) and net[:-1] in ("a0", "a1", "a2", "t1", "t2", "t3", "t4", "f1", "f3", "x"):
        return net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    return None


def rank(net):
    timing = ("a1", "a2", "t", "f", "pulse_b", "a0", "d", "x")
    return next((i for i, prefix in enumerate(timing) if net.startswith(prefix)), len(timing))


def pack(spans, gap):
    """Spans onto the lowest free track, the timing nets first; a pair's halves keep off neighbouring tracks
    where they overlap. Returns {key: track} and the count."""
    tracks, found = [], {}

    def clear(t, left, right, key):
        if 0 <= t < len(tracks):
            return all(start > right or end < left for start, end, other in tracks[t] if other == partner(key))
        return True

    def free(t, left, right):
        return t >= len(tracks) or all(start - gap >= right or end + gap <= left for start, end, _ in tracks[t])

    for left, right, key in sorted(spans, key=lambda span: (rank(span[2]), span[0])):
        t = 0
        while not (free(t, left, right) and clear(t - 1, left, right, key) and clear(t + 1, left, right, key)):
            t += 1
        while t >= len(tracks):
            tracks.append([])
        tracks[t].append((left, right, key))
        found[key] = t
    return found, len(tracks)


def route(d, rows, width):
    """Nets within one row get a met1 track in the band over it; the others a met3 track in each channel they
    reach, with met4 risers between channels."""
    nets = {}
    for net, x, y, row, _, used in d.pins:
        if used:
            nets.setdefault(net, {}).setdefault(row, []).append((x, y))
    # signals take their places first; a riser keeps a free place either side where it can
    risers, placed = {}, []
    order = sorted(nets, key=lambda n: (quiet(n) or n in BIASES, -len(nets[n])))
    for clearance in (2 * RISER, RISER):
        for net in order:
            reach = nets[net]
            if len(reach) < 2 or net in risers:
                continue
            low, high = min(reach), max(reach)
            want = statistics.median(x for pins in reach.values() for x, _ in pins)
            options = sorted((grid(0.6 + i * RISER) for i in range(int((width - 1.2) / RISER) + 1)),
                             key=lambda x: abs(x - want))
            for x in options[:12] if clearance > RISER else options:
                if all(abs(x - other) >= clearance - 1e-6 or h < low or l > high for other, l, h in placed):
                    risers[net] = x
                    placed.append((x, low, high))
                    break
    if missing := [net for net in nets if len(nets[net]) > 1 and net not in risers]:
        sys.exit(f"no riser place for {missing}")
    local, tracks, counts = {}, {}, []
    for row in range(rows):
        bands, spans = [], []
        for net, reach in nets.items():
            if row not in reach:
                continue
            xs = [x for x, _ in reach[row]] + ([risers[net]] if net in risers else [])
            if net in risers:
                spans.append((min(xs) - 0.2, max(min(xs) + 0.5, max(xs)) + 0.2, net))
            else:
                bands.append((min(xs) - 0.16, max(min(xs) + 0.3, max(xs)) + 0.16, net))
        found, band_count = pack(bands, 0.3)
        local.update({(net, row): (t, left, right) for left, right, net in bands for t in [found[net]]})
        # signals on the tracks nearest the row, supplies and biases beyond them
        signals = [span for span in spans if not (quiet(span[2]) or span[2] in BIASES)]
        found, signal_count = pack(signals, 0.35)
        others, other_count = pack([span for span in spans if span not in signals], 0.35)
        found |= {net: t + signal_count for net, t in others.items()}
        tracks.update({(net, row): (t, left, right) for left, right, net in spans for t in [found[net]]})
        counts.append((band_count, signal_count + other_count))
    return nets, risers, local, tracks, counts


def main():
    ports, devices = flatten(read_subcircuits(SCHEMATIC))
    drawn = set()
    chosen = []
    for kind, prefixes in ROWS:
        members = []
        for prefix in prefixes:
            mirrored, prefix = prefix.startswith("~"), prefix.lstrip("~")
            group = [device for device in devices if device["name"] == prefix or device["name"].startswith(prefix + ".")]
            if kind == "m":
                group = [device for device in group if device["kind"] in "npr"]
                cell = group[0]["cell"]
                if cell in ORDER:
                    local = {device["name"].split(".")[-1]: device for device in group}
                    group = [local.pop(name) for island in ORDER[cell] for name in island.split()]
                    if local:
                        sys.exit(f"{prefix}: ORDER misses {sorted(local)}")
            else:
                group = [device for device in group if device["kind"] == kind]
            group = group[::-1] if mirrored else group
            for device in group:
                if device["name"] in drawn:
                    sys.exit(f"{device['name']} placed twice")
                drawn.add(device["name"])
            members.extend(group)
        chosen.append((kind, members))
    missing = [device["name"] for device in devices if device["name"] not in drawn]
    if missing:
        sys.exit(f"devices in no row: {missing}")

    # the heights of bands and channels need their track counts, so rows are drawn until they settle
    heights = [(0, 0)] * len(chosen)
    for attempt in range(4):
        d = Drawing()
        rb, tops, width = 0.0, [], 0.0
        for index, (kind, members) in enumerate(chosen):
            draw = {"c": mim_row}.get(kind)
            top, right = draw(d, members, rb, index) if draw else mos_row(d, members, rb + 0.3, index)
            top = max(top, max(pin[2] for pin in d.pins if pin[3] == index) + 0.36)
            tops.append(top)
            width = max(width, right)
            band, channel = heights[index]
            rb = top + band * BAND + 0.3 + 0.6 + channel * TRACK + 0.6
        nets, risers, local, tracks, counts = route(d, len(chosen), width)
        if counts == heights:
            break
        heights = counts
    else:
        sys.exit("track counts did not settle")

    def band_y(net, row):
        return tops[row] + 0.16 + local[net, row][0] * BAND

    def track_y(net, row):
        return tops[row] + heights[row][0] * BAND + 0.3 + 0.6 + tracks[net, row][0] * TRACK

    d.pads()

    # local tracks and their stubs
    for (net, row), (t, left, right) in local.items():
        y = band_y(net, row)
        d.box("m1", left, y - 0.16, right, y + 0.16)
        for x, y_pin in nets[net][row]:
            d.box("m2", x - 0.1, y_pin, x + 0.1, y)
            d.square("via1", x, y, 0.075)
            d.square("m2", x, y, 0.16)

    # channel tracks, stubs and risers
    for (net, row), (t, left, right) in tracks.items():
        y = track_y(net, row)
        d.box("m3", left, y - 0.185, right, y + 0.185)
        for x, y_pin in nets[net][row]:
            d.box("m2", x - 0.1, y_pin, x + 0.1, y)
            d.square("via2", x, y, 0.1)
            d.square("m2", x, y, 0.185)
        d.square("via3", risers[net], y, 0.1)
        d.square("m4", risers[net], y, 0.165)
    for net, x in risers.items():
        ys = [track_y(net, row) for row in nets[net]]
        d.box("m4", x - 0.165, min(ys), x + 0.165, max(ys))

    for port in ports:
        row = min(r for (net, r) in list(tracks) + list(local) if net == port)
        if (port, row) in tracks:
            d.label(port, tracks[port, row][1] + 0.2, track_y(port, row), "m3label")
        else:
            d.label(port, local[port, row][1] + 0.16, band_y(port, row), "m1label")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(OUTPUT))
    box = d.top.dbbox()
    print(f"pd: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um, {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
