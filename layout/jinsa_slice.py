#!/usr/bin/env python3
# ==============================================================================
# jinsa_slice.py : draws the four-column slice jinsa_slice
# ==============================================================================
"""Draws jinsa_slice on IHP SG13G2 layers and writes it as GDS.

Devices sit in rows of one polarity. Each row has a channel of Metal2
tracks on one side for its gates and one on the other for its sources and
drains, reached by vertical Metal1, and two neighbouring rows may share the
channel between them. Nets that join channels run on vertical Metal3, or
on Metal4 where Metal3 is taken.
"""

import argparse
import math
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
PIN     = 2
TEXT    = 25

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

COLUMN       = 2.70    # assumed bitcell pitch
WIDTH        = 4 * COLUMN
MARGIN       = 0.40    # device keep-out at the slice edges
GAP          = 0.25    # between diffusions of one row
TAP_GAP      = 0.50    # clears the tap's own implant rules
CUT          = 0.16    # contact
CUT_SPACE    = 0.18
CUT_TO_GATE  = 0.11
NARROW_GATE  = 0.14    # keeps a widened contact landing 0.07 from the poly
NARROW       = 0.30    # narrower diffusion is widened under its contacts
TRACK        = 0.52    # Metal2 track pitch
RISER        = 0.45    # riser pitch, six to a column
WIRE         = 0.20
VIA          = 0.19
LANDING      = 0.145   # via centre to the end of the metal around it
GATE_TRACK   = 0.60    # diffusion edge to the nearest gate track
DRAIN_TRACK  = 0.25    # row edge to the nearest source and drain track
SHORTEST     = 0.75    # Metal2 segment length that meets the minimum area
CHANNEL_GAP  = 0.50
TAP_HEIGHT   = 0.80
COUPLING     = 0.10    # um of detour worth one channel less beside another riser
STUB_REACH   = 0.40    # Metal1 stubs closer than this must not overlap in height
SEPARATION   = math.ceil((2 * LANDING + 0.18) / TRACK - 1e-9)   # lanes between such stubs

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A chain is one diffusion strip: nets[0] gates[0] nets[1] gates[1] ... with
# w the width of each finger, so a device of ng fingers is a chain of ng gates.


def mos(w, l, nets, gates):
    return {"w": w, "l": l, "nets": nets.split(), "gates": gates.split()}


def tap():
    return {"tap": True}


def dummy(w, l, rail):
    return mos(w, l, f"{rail} {rail}", rail)


# Rows from the top of the slice. Pins, bitlines and controls are named as
# the ports of jinsa_slice, inner nets after the schematic's own. A row
# facing down has its gates below it, one facing up has them above. A row
# joined to the next one shares the channel between them, so a net used by
# both needs no riser there. The bitlines meet the precharge drains and the
# read mux gates in one channel and the drains of both muxes in the next,
# and the input pair's gates share the write mux's gate channel, where SE
# and IN run. The latch and the load keep a channel each, as their stubs
# would cross in a shared one. The facings, and the order of the two bottom
# rows, give the least read-weighted extracted wiring found that leaves the
# amplifier of a die without mismatch within 3 mV of balance.
ROWS = [
    ("p", "precharge", [
        mos(0.15, 0.13, "VDD BL0 BLB0 VDD BL1 BLB1 VDD BL2 BLB2 VDD BL3 BLB3 VDD", " ".join(["PRE_N"] * 12)),
        tap()], None, "up", True),
    ("p", "read mux", [
        mos(1.5, 0.13, "BL0 IN BL1", "YSELB0 YSELB1"),
        mos(1.5, 0.13, "BLB0 INB BLB1", "YSELB0 YSELB1"),
        mos(1.5, 0.13, "BL2 IN BL3", "YSELB2 YSELB3"),
        mos(1.5, 0.13, "BLB2 INB BLB3", "YSELB2 YSELB3"),
        mos(0.30, 0.13, "VDD IN INB VDD", "PRE_N PRE_N PRE_N"),
        tap()], None, "up", True),
    ("n", "write mux", [
        mos(1.5, 0.13, "BL0 WD BL1", "WSEL0 WSEL1"),
        mos(1.5, 0.13, "BLB0 WDB BLB1", "WSEL0 WSEL1"),
        mos(1.5, 0.13, "BL2 WD BL3", "WSEL2 WSEL3"),
        mos(1.5, 0.13, "BLB2 WDB BLB3", "WSEL2 WSEL3"),
        tap()], None, "down", True),
    ("n", "amplifier input pair", [
        tap(),
        dummy(4.0, 0.20, "VSS"),
        mos(4.0, 0.20, "DA TAIL DA", "IN IN"),
        mos(1.5, 0.13, "VSS TAIL VSS", "SE SE"),
        mos(4.0, 0.20, "DB TAIL DB", "INB INB"),
        dummy(4.0, 0.20, "VSS"),
        tap()], "mirror", "up", True),
    ("n", "amplifier latch", [
        tap(),
        mos(1.0, 0.13, "PG OUTB", "IN"),
        dummy(1.5, 0.26, "VSS"),
        mos(1.5, 0.26, "DA OUTB DA", "OUT OUT"),
        mos(1.5, 0.26, "DB OUT DB", "OUTB OUTB"),
        dummy(1.5, 0.26, "VSS"),
        mos(1.0, 0.13, "OUT PGB", "INB"),
        tap()], "mirror", "up", False),
    ("p", "amplifier load and reset", [
        mos(0.30, 0.13, "PG OUTB", "SE"),
        mos(0.50, 0.13, "OUTB PG", "DONEB"),
        mos(0.30, 0.13, "DA VDD OUTB", "SE SE"),
        mos(2.0, 0.13, "VDD OUTB", "PGB"),
        mos(2.0, 0.13, "OUT VDD", "PG"),
        mos(0.30, 0.13, "OUT VDD DB", "SE SE"),
        mos(0.50, 0.13, "PGB OUT", "DONEB"),
        mos(0.30, 0.13, "OUT PGB", "SE")], "mirror", "down", True),
    ("p", "completion delay and output latch", [
        mos(0.30, 0.13, "VDD DONEB", "SE"),
        mos(0.60, 0.13, "VDD QBM QB", "SET Q"),
        mos(0.30, 0.13, "SET VDD RESET", "OUTB OUT"),
        mos(0.60, 0.13, "Q QM VDD", "QB RESET"),
        mos(0.50, 0.13, "VDD DOUT VDD", "QB QB"),
        tap()], 2, "down", False),
    ("n", "completion delay and output latch", [
        mos(0.15, 0.50, "DONEB VSS", "SE"),
        mos(0.40, 0.13, "QB VSS Q", "SET RESET"),
        mos(0.60, 0.13, "SET VSS RESET", "OUTB OUT"),
        mos(0.30, 0.13, "QB VSS Q", "Q QB"),
        mos(0.50, 0.13, "DOUT VSS", "QB"),
        tap()], 2, "up", True),
    ("n", "write driver", [
        mos(1.0, 0.13, "VSS WD VSS WDB VSS", "DB1 DB1 D2 D2"),
        mos(0.60, 0.13, "DB1 VSS D2", "D DB1"),
        tap()], None, "down", True),
    ("p", "write driver", [
        mos(1.20, 0.13, "DB1 VDD D2", "D DB1"),
        mos(1.0, 0.13, "WD VDD WDB", "DB1 D2"),
        tap()], None, "up", False),
]

RAILS     = {"VDD", "VSS"}
CONTROLS  = ["PRE_N", "YSELB0", "YSELB1", "YSELB2", "YSELB3", "WSEL0", "WSEL1", "WSEL2", "WSEL3", "SE"]
SLOTS     = [RISER / 2 + RISER * k for k in range(1, round(WIDTH / RISER) - 1)]
BITLINES  = {f"{side}{c}": RISER * (6 * c + (2.5 if side == "BL" else 3.5)) for c in range(4) for side in ("BL", "BLB")}
BOTTOM    = ["D", "DOUT"]
MIRRORED  = [("IN", "INB"), ("DA", "DB"), ("OUTB", "OUT"), ("PG", "PGB")]
GUARDED   = ["OUT", "OUTB"]

# A control that moves while the bitlines float keeps its riser one slot
# clear of every bitline, and two clear of the amplifier's inputs and one
# clear of their stubs, because they float with the bitlines. PRE_N beside
# one bitline of a pair put 1.5 fF on it alone and about 35 mV of offset into
# that column's reads, and SE beside INB alone about 20 mV between the
# polarities at code 0.
SWITCHING = {"PRE_N", "SE"}
FLOATING  = ["IN", "INB"]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.axis = None

    def box(self, layer, x0, y0, x1, y1):
        if self.axis is not None:
            y0, y1 = 2 * self.axis - y1, 2 * self.axis - y0
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x, y0, y1):
        """A column of contacts centred in y0..y1; returns the span covered."""
        count = int((y1 - y0 - CUT) / (CUT + CUT_SPACE) + 1e-6) + 1
        span = count * CUT + (count - 1) * CUT_SPACE
        start = y0 + (y1 - y0 - span) / 2
        for k in range(count):
            bottom = start + k * (CUT + CUT_SPACE)
            self.box(CONT, x - CUT / 2, bottom, x + CUT / 2, bottom + CUT)
        return start, start + span

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.box(METAL1, x - 0.105, y - LANDING, x + 0.105, y + LANDING)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box((layer[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=layer[0], texttype=TEXT))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def chain_points(item, x0):
    """Centres of the terminals and gates of a chain whose diffusion starts at x0."""
    spacing = NARROW_GATE if item["w"] < NARROW else CUT_TO_GATE
    terminals, gates = [x0 + 0.07 + CUT / 2], []
    for _ in item["gates"]:
        gates.append(terminals[-1] + CUT / 2 + spacing + item["l"] / 2)
        terminals.append(gates[-1] + item["l"] / 2 + spacing + CUT / 2)
    return terminals, gates


def item_width(item):
    if item.get("tap"):
        return 0.30
    terminals, _ = chain_points(item, 0.0)
    return terminals[-1] + 0.07 + CUT / 2


def place(items, where):
    """Left edges of the row's items: packed from the left, centred for a
    mirrored row, or packed around the item whose index is given."""
    gaps = [TAP_GAP if a.get("tap") or b.get("tap") else GAP for a, b in zip(items, items[1:])]
    edges, x = [], 0.0
    for item, gap in zip(items, gaps + [0.0]):
        edges.append(x)
        x += item_width(item) + gap
    if where == "mirror":
        shift = (WIDTH - x) / 2
    elif isinstance(where, int):
        shift = WIDTH / 2 - edges[where] - item_width(items[where]) / 2
    else:
        shift = MARGIN
    assert shift >= MARGIN - 1e-9 and x + shift <= WIDTH - MARGIN + 1e-9, f"row is {x:.2f} um wide"
    return [snap(edge + shift) for edge in edges]


def terminals_of(rows):
    """Per row: its height, and the (net, x, side) of every terminal."""
    found = []
    for kind, _, items, where, *_ in rows:
        height = max(max(item.get("w", 0.0), NARROW) if not item.get("tap") else TAP_HEIGHT for item in items)
        points = []
        for item, x0 in zip(items, place(items, where)):
            if item.get("tap"):
                points.append(("VDD" if kind == "p" else "VSS", x0 + 0.15, "drain"))
                continue
            terminals, gates = chain_points(item, x0)
            points += [(net, x, "drain") for net, x in zip(item["nets"], terminals)]
            points += [(net, x, "gate") for net, x in zip(item["gates"], gates)]
        found.append((height, points))
    return found


# ------------------------------------------------------------------------------
# Wiring plan
# ------------------------------------------------------------------------------
# Channels are numbered from the bottom: row r (counted from the top) has
# channel 2 (N - 1 - r) below it and the next one above it, and a row joined
# to the row below takes that row's upper channel as its lower one.

def channel_index(rows, r, side):
    above = (side == "drain") == (rows[r][4] == "down")
    index = 2 * (len(rows) - 1 - r) + (1 if above else 0)
    return index - 1 if not above and rows[r][5] else index


def plan(rows):
    terminals = terminals_of(rows)
    uses, stubs = {}, {}
    for r, (_, points) in enumerate(terminals):
        for net, x, side in points:
            channel = channel_index(rows, r, side)
            uses.setdefault(net, {}).setdefault(channel, []).append(x)
            stubs.setdefault(channel, []).append((net, x, r))
    top = 2 * len(rows)

    # Vertical risers, on Metal3 where free and else on Metal4. Each net
    # takes the nearest free slot, weighed against how tightly its span
    # fills the slot, with the weight raised until every net has a slot.
    def allot(weight):
        risers, taken = {}, {METAL3: [], METAL4: []}

        def free(layer, x, low, high):
            return all(abs(x - other) >= RISER - 1e-6 or high < b_low or low > b_high
                       for other, b_low, b_high in taken[layer])

        def span(net):
            channels = sorted(uses[net])
            low, high = channels[0], channels[-1]
            if net in BITLINES:
                high = top
            if net in BOTTOM:
                low = -1
            return low, high

        def fits(net, x, low, high):
            if free(METAL3, x, low, high):
                return METAL3
            pads = [(channel - 1, channel + 1) for channel in uses[net]]
            if net not in BITLINES and free(METAL4, x, low, high) and all(free(METAL3, x, *pad) for pad in pads):
                return METAL4
            return None

        def take(net, x, low, high, layer):
            risers[net] = (snap(x), layer)
            taken[layer].append((x, low, high))
            if layer == METAL4:
                taken[METAL3] += [(x, channel - 1, channel + 1) for channel in uses[net]]

        def wanted(net):
            xs = [x for points in uses[net].values() for x in points]
            return sum(xs) / len(xs)

        for net, x in BITLINES.items():
            take(net, x, *span(net), METAL3)
        for left, right in MIRRORED:
            low, high = min(span(left)[0], span(right)[0]), max(span(left)[1], span(right)[1])
            for x in sorted(SLOTS, key=lambda x: abs(x - wanted(left))):
                layer = fits(left, x, low, high) if x < WIDTH / 2 else None
                if layer and fits(right, WIDTH - x, low, high) == layer:
                    take(left, x, low, high, layer)
                    take(right, WIDTH - x, low, high, layer)
                    break

        def crowd(x, low, high):
            return sum(max(0, min(high, b_high) - max(low, b_low) + 1) for layer in taken.values()
                       for other, b_low, b_high in layer if 1e-6 < abs(x - other) < 1.5 * RISER)

        def fit(x, low, high):
            above = [b_low - high for other, b_low, _ in taken[METAL3] if abs(other - x) < 1e-6 and b_low > high]
            return min(above, default=4 * len(rows))

        # The slots beside the risers of the amplifier's outputs stay empty
        # along their spans. A rail riser beside one output alone gave a die
        # without mismatch about 45 mV of offset.
        guards = [(risers[net][0], *span(net)) for net in GUARDED if net in risers]
        needing = [net for net in uses if net not in risers and (len(uses[net]) > 1 or net in BOTTOM)]
        bitline_low = min(span(net)[0] for net in BITLINES)
        for net in sorted(needing, key=lambda net: (span(net)[1] < bitline_low, span(net))):
            low, high = span(net)
            order = sorted(SLOTS, key=lambda x: abs(x - wanted(net)) + COUPLING * crowd(x, low, high)
                           + weight * fit(x, low, high))
            if net in SWITCHING and high >= bitline_low:
                order = [x for x in order if min(abs(x - b) for b in BITLINES.values()) > RISER + 1e-6]
            if net in SWITCHING:
                near = []
                for name in FLOATING:
                    if name in risers and not (high < span(name)[0] or low > span(name)[1]):
                        near.append((risers[name][0] - 2 * RISER, risers[name][0] + 2 * RISER))
                        near += [(min(xs) - RISER, max(xs) + RISER) for channel, xs in uses[name].items()
                                 if low <= channel <= high]
                order = [x for x in order if not any(left - 1e-6 <= x <= right + 1e-6 for left, right in near)]
            order = [x for x in order
                     if not any(abs(x - guard_x) < RISER + 1e-6 and not (high < guard_low or low > guard_high)
                                for guard_x, guard_low, guard_high in guards)]
            x, layer = next(((x, layer) for x in order
                            if (layer := fits(net, x, low, high))), (None, None))
            if x is None:
                return None
            take(net, x, low, high, layer)
        return risers

    for weight in (0.0, 0.1, 0.3, 1.0, 100.0):
        if (risers := allot(weight)) is not None:
            break
    else:
        raise SystemExit("jinsa_slice: the risers do not fit")

    # Metal2 tracks, one net a segment, packed from the left
    tracks, shared = {}, set()
    first = {net: max(uses[net]) for net in CONTROLS if net in uses}
    for channel in range(top):
        segments = []
        for net, channels in uses.items():
            if channel not in channels:
                continue
            xs = channels[channel] + ([risers[net][0]] if net in risers else [])
            if len(xs) < 2 and net not in risers:
                continue
            full = net in RAILS or first.get(net) == channel
            left, right = min(xs) - LANDING, max(xs) + LANDING
            if right - left < SHORTEST:
                grown = min(max((left + right - SHORTEST) / 2, 0.11), WIDTH - 0.11 - SHORTEST)
                left, right = min(left, grown), max(right, grown + SHORTEST)
            segments.append((not full, 0.0 if full else snap(left), WIDTH if full else snap(right), net))
        sources = {}
        for net, x, r in stubs.get(channel, []):
            sources.setdefault(net, set()).add(r)
        owners = sorted(set().union(*sources.values()))
        if len(owners) < 2:
            tracks[channel] = pack(segments)
            continue

        # A joined channel numbers its lanes from the top. A stub from the
        # upper row must end SEPARATION lanes above any stub of another net
        # that rises from the lower row beside it, or their Metal1 would touch.
        upper = owners[0]
        placed = join(segments, stubs[channel], upper, sources)
        if placed is None:
            raise SystemExit(f"jinsa_slice: rows {upper} and {upper + 1} cross in their joined channel")
        tracks[channel] = placed
        shared.add(channel)
    return terminals, uses, risers, tracks, shared


def partner_of(net):
    return next((b if net == a else a for a, b in MIRRORED if net in (a, b)), None)


def room(lane, partial, left, right):
    """True where a segment fits beside the segments already in a lane."""
    return all(partial and other_partial and (left - other_right >= 0.21 - 1e-6 or other_left - right >= 0.21 - 1e-6)
               for other_partial, other_left, other_right in lane)


def settle(lanes, placed, nets, span, lowest):
    """Puts nets, a net and its mirror image where both are drawn, in the
    lowest lane from lowest that holds them all, so that the mirrored nets
    of the amplifier see the same neighbours."""
    shapes = [span[net] for net in nets]
    together = len(nets) < 2 or room([shapes[0]], *shapes[1])
    lane = lowest
    while True:
        while lane >= len(lanes):
            lanes.append([])
        if together and all(room(lanes[lane], *shape) for shape in shapes):
            for net, shape in zip(nets, shapes):
                lanes[lane].append(shape)
                placed[net] = (lane,) + shape[1:]
            return
        if not together and room(lanes[lane], *shapes[0]):
            lanes[lane].append(shapes[0])
            placed[nets[0]] = (lane,) + shapes[0][1:]
            return settle(lanes, placed, nets[1:], span, lane + 1)
        lane += 1


def pack(segments):
    """Lanes of a channel's segments, full-width ones first, packed from the left."""
    span = {net: (partial, left, right) for partial, left, right, net in segments}
    lanes, placed = [], {}
    for *_, net in sorted(segments):
        if net in placed:
            continue
        partner = partner_of(net)
        settle(lanes, placed, [net] + ([partner] if partner in span else []), span, 0)
    return placed


def join(segments, stubs, upper, sources):
    """Lanes of a joined channel, or None where the stubs allow no order."""
    span = {net: (partial, left, right) for partial, left, right, net in segments}
    after = {net: set() for net in span}
    for net_a, xa, ra in stubs:
        for net_b, xb, rb in stubs:
            if ra == upper and rb != upper and net_a != net_b and net_a in span and net_b in span \
                    and abs(xa - xb) < STUB_REACH:
                after[net_b].add(net_a)
    group = {net: 0 if sources[net] == {upper} else 2 if upper not in sources[net] else 1 for net in span}
    lanes, placed = [], {}
    waiting = sorted(span, key=lambda net: (group[net], span[net]))
    while waiting:
        ready = [net for net in waiting if after[net] <= set(placed)]
        if not ready:
            return None
        net = ready[0]
        partner = partner_of(net)
        nets = [net] + ([partner] if partner in ready and partner != net else [])
        for each in nets:
            waiting.remove(each)
        lowest = max((placed[other][0] + SEPARATION for each in nets for other in after[each]), default=0)
        settle(lanes, placed, nets, span, lowest)
    return placed


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw(rows, name="jinsa_slice"):
    terminals, uses, risers, tracks, shared = plan(rows)
    drawing = Drawing(name)
    lanes = {channel: 1 + max((lane for lane, _, _ in placed.values()), default=-1)
             for channel, placed in tracks.items()}

    # Vertical positions, from the bottom. A joined channel numbers its
    # lanes from the top, any other from its row outwards.
    track_y, bases, y = {}, [None] * len(rows), 0.40
    for r in reversed(range(len(rows))):
        height, down = terminals[r][0], rows[r][4] == "down"
        below, above = sorted((channel_index(rows, r, "gate"), channel_index(rows, r, "drain")))
        if below not in track_y:
            count = max(lanes[below], 1)
            track_y[below] = [y + TRACK * (count - 1 - k) for k in range(count)]
        bases[r] = max(track_y[below]) + (GATE_TRACK if down else DRAIN_TRACK)
        start = bases[r] + height + (DRAIN_TRACK if down else GATE_TRACK)
        count = max(lanes[above], 1)
        if above in shared:
            track_y[above] = [start + TRACK * (count - 1 - k) for k in range(count)]
        else:
            track_y[above] = [start + TRACK * k for k in range(count)]
        y = max(track_y[above]) + CHANNEL_GAP
    top = y - CHANNEL_GAP + 0.40

    def y_of(net, channel):
        return track_y[channel][tracks[channel][net][0]]

    landed = {}

    # Devices, drawn gates down and mirrored about the row's middle when
    # the row faces up
    for r, (kind, _, items, where, facing, _) in enumerate(rows):
        base, height = bases[r], terminals[r][0]
        gate, drain = channel_index(rows, r, "gate"), channel_index(rows, r, "drain")
        middle = base + height / 2
        drawing.axis = None if facing == "down" else middle

        def reach(net, channel):
            y = y_of(net, channel)
            return y if facing == "down" else 2 * middle - y

        # Two stubs of one net that meet a joined lane from both sides
        # share the first one's via, joined along the lane in Metal1.
        def land(net, channel, x):
            y = reach(net, channel)
            near = [other for other in landed.get((net, channel), []) if 1e-6 < abs(other - x) < STUB_REACH]
            if near:
                drawing.box(METAL1, min(x, near[0]) - 0.105, y - LANDING, max(x, near[0]) + 0.105, y + LANDING)
            elif x not in landed.get((net, channel), []):
                drawing.via1(x, y)
            landed.setdefault((net, channel), []).append(x)

        for item, x0 in zip(items, place(items, where)):
            if item.get("tap"):
                net = "VDD" if kind == "p" else "VSS"
                drawing.box(ACTIV, x0, base, x0 + 0.30, base + height)
                if kind == "n":
                    drawing.box(PSD, x0 - 0.03, base - 0.03, x0 + 0.33, base + height + 0.03)
                low, _ = drawing.contacts(x0 + 0.15, base + 0.07, base + height - 0.07)
                drawing.box(METAL1, x0 + 0.07, low - 0.05, x0 + 0.23, reach(net, drain))
                land(net, drain, x0 + 0.15)
                continue
            w, l = item["w"], item["l"]
            terminal_xs, gate_xs = chain_points(item, x0)
            right = terminal_xs[-1] + 0.15
            drawing.box(ACTIV, x0, base, right, base + w)
            for net, x in zip(item["nets"], terminal_xs):
                if w < NARROW:
                    drawing.box(ACTIV, x - 0.15, base, x + 0.15, base + NARROW)
                low, high = drawing.contacts(x, base + 0.07, base + max(w, NARROW) - 0.07)
                if net in tracks[drain]:
                    drawing.box(METAL1, x - 0.08, low - 0.05, x + 0.08, reach(net, drain))
                    land(net, drain, x)
                else:
                    drawing.box(METAL1, x - 0.08, low - 0.05, x + 0.08, max(high + 0.05, low + 0.55))
            for net, x in zip(item["gates"], gate_xs):
                drawing.box(GATPOLY, x - l / 2, base - 0.45, x + l / 2, base + w + 0.18)
                drawing.box(GATPOLY, x - 0.15, base - 0.45, x + 0.15, base - 0.15)
                drawing.box(CONT, x - CUT / 2, base - 0.38, x + CUT / 2, base - 0.22)
                drawing.box(METAL1, x - 0.08, reach(net, gate), x + 0.08, base - 0.17)
                land(net, gate, x)
    drawing.axis = None

    # PMOS implant, one for each run of chains between taps, taken to the
    # slice edge where an abutted slice's implant would come too close
    for r, (kind, _, items, where, *_) in enumerate(rows):
        if kind != "p":
            continue
        runs, edges = [[]], place(items, where)
        for item, x0 in zip(items, edges):
            if item.get("tap"):
                runs.append([])
            else:
                runs[-1].append((x0, x0 + item_width(item)))
        for run in filter(None, runs):
            left, right = run[0][0] - 0.30, run[-1][1] + 0.30
            left, right = (0.0 if left < 0.31 else left), (WIDTH if right > WIDTH - 0.31 else right)
            drawing.box(PSD, left, bases[r] - 0.30, right, bases[r] + terminals[r][0] + 0.30)

    # Wells, one for each run of PMOS rows
    r = 0
    while r < len(rows):
        if rows[r][0] != "p":
            r += 1
            continue
        last = r
        while last + 1 < len(rows) and rows[last + 1][0] == "p":
            last += 1
        drawing.box(NWELL, 0.0, bases[last] - 0.45, WIDTH, bases[r] + terminals[r][0] + 0.45)
        r = last + 1

    # Tracks and risers
    for channel, placed in tracks.items():
        for net, (lane, low, high) in placed.items():
            y = track_y[channel][lane]
            drawing.box(METAL2, low, y - WIRE / 2, high, y + WIRE / 2)
            if net in risers:
                x, layer = risers[net]
                drawing.via2(x, y)
                if layer == METAL4:
                    drawing.box(METAL3, x - WIRE / 2, y - 0.36, x + WIRE / 2, y + 0.36)
                    drawing.square(VIA3, x, y, VIA)
    for net, (x, layer) in risers.items():
        ys = [y_of(net, channel) for channel in uses[net]]
        low = 0.0 if net in BOTTOM else min(ys) - LANDING
        high = top if net in BITLINES else max(ys) + LANDING
        drawing.box(layer, x - WIRE / 2, low, x + WIRE / 2, high)

    # Pins
    for net, x in BITLINES.items():
        drawing.pin(METAL3, net, x - WIRE / 2, top - 0.40, x + WIRE / 2, top)
    for net in BOTTOM:
        x, layer = risers[net]
        drawing.pin(layer, net, x - WIRE / 2, 0.0, x + WIRE / 2, 0.40)
    for net in CONTROLS + sorted(RAILS):
        channel = max(channel for channel, placed in tracks.items() if net in placed and placed[net][2] == WIDTH)
        y = y_of(net, channel)
        drawing.pin(METAL2, net, 0.0, y - WIRE / 2, 0.40, y + WIRE / 2)
    return drawing.cell, top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

def picture(gds, path):
    """Renders the layout with the kit's layer colours through KLayout."""
    import os

    import klayout.lay as lay  # only the picture needs KLayout

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(path), 360, 1400)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/jinsa_slice.gds")
    parser.add_argument("--png", help="also render the layout to this PNG file")
    options = parser.parse_args()
    cell, top = draw(ROWS)
    library = gdstk.Library("jinsa", unit=1e-6, precision=1e-9)
    library.add(cell)
    gds = pathlib.Path(options.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds)
    print(f"jinsa_slice: {WIDTH:.2f} um by {top:.2f} um, {WIDTH * top:.0f} um2, in {gds}")
    if options.png:
        picture(gds, options.png)


if __name__ == "__main__":
    main()
