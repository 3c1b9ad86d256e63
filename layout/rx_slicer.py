#!/usr/bin/env python3
"""rx_slicer layout: integrator pair and StrongARM pair with trim banks.

Each phase is one column, drawn about its own axis: the p side on the left and
its mirror image, with every p net exchanged for its n net, on the right, so
that both held nodes and both latch sides see the same wires. Phase A is the
left column and phase B the same drawing on the right.

Devices stand in rows of vertical fingers. Each row has a gate channel under
it and a source/drain channel over it: every gate and strip goes straight down
or up on Metal1 to its net's Metal2 track there, and Metal3 spines join one
net's tracks across channels. The two nets of an interdigitated pair run on
neighbouring tracks of one span, between empty tracks, nearest the devices.
The StrongARM's regenerative pair, resets and output latch are one hand-drawn
cell whose nmos and pmos share their gates, with op, on, q and qb wired inside
it, so that the latch nodes stay light.

    python layout/rx_slicer.py [--out build/gds/rx_slicer.gds]
"""

import argparse
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_text": (10, 25),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "mim": (36, 0), "vmim": (129, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
GRID = 0.005

# device rules
CONT = 0.16            # contact size
CONT_PITCH = 0.34      # contact space 0.18
ACTIV_CONT = 0.07      # activ around a contact
STRIP_GATE = 0.11      # contact to gate
GATE_END = 0.18        # poly past activ
PAD = 0.30             # poly pad under a gate contact
PAD_GAP = 0.14         # poly pad to activ
ISLAND_GAP = 0.72      # activ to activ between islands
TAP = 0.78             # substrate and well tap
PITCH = 0.51           # finger pitch at l = 0.13
# routing
VIA = 0.19
TRACK = 0.28           # Metal2 track
TRACK_SPACE = 0.25     # 0.24 beside a wide line
RAIL = 0.60            # Metal2 power rail
SPINE = 0.28           # Metal3 spine
SPINE_PITCH = 0.56
CHANNEL_MARGIN = 0.45  # device edge to the first track
TRACK_GAP = 1.2        # end to end on one track
COLUMN_GAP = 4.0       # between the phase columns
POWER = ("vss", "vdd")
GLOBAL = ("inp", "inn", "vbn")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def phase_swap(s):
    """Net exchange of the mirror image in phase s."""
    pairs = [(f"hold_{s}p", f"hold_{s}n"), (f"dp_{s}", f"dn_{s}"), (f"q{s}", f"q{s}_b"),
             (f"bank_p_{s}", f"bank_n_{s}"), (f"sign_b_{s}", f"trim_{s}5"), ("inp", "inn")]
    pairs += [(f"cp{bit}_{s}", f"cn{bit}_{s}") for bit in range(5)]
    swap = {}
    for p_net, n_net in pairs:
        swap[p_net], swap[n_net] = n_net, p_net
    return swap


class Island:
    """Fingers sharing one activ: strips[i] | gates[i] | strips[i + 1]."""

    def __init__(self, kind, w, l, strips, gates):
        if len(strips) != len(gates) + 1:
            raise ValueError("an island needs one strip more than gates")
        self.kind, self.l, self.strips, self.gates = kind, l, strips, gates
        self.widths = list(w) if isinstance(w, (list, tuple)) else [w] * len(gates)
        self.pitch = snap(CONT + 2 * STRIP_GATE + l)
        self.top = False       # hung from the top of its row
        self.light = set()     # nets whose strips are contacted at the top end only

    @property
    def width(self):
        return snap(len(self.gates) * self.pitch + 2 * ACTIV_CONT + CONT)

    @property
    def height(self):
        return max(self.widths)

    def mirrored(self, swap):
        name = lambda net: swap.get(net, net)
        image = Island(self.kind, self.widths[::-1], self.l, [name(n) for n in self.strips[::-1]],
                       [name(n) for n in self.gates[::-1]])
        image.top = self.top
        image.light = {name(net) for net in self.light}
        return image

    def pins(self, x):
        found = [("sd", net, strip_x(self, x, index)) for index, net in enumerate(self.strips)]
        found += [("gate", net, gate_x(self, x, index)) for index, net in enumerate(self.gates)]
        return found


class Tap:
    """Substrate tap (p+) in an nmos row, well tap (n+) in a pmos row."""

    def __init__(self, kind):
        self.kind = kind
        self.net = "vss" if kind == "n" else "vdd"
        self.width = TAP
        self.height = TAP

    def mirrored(self, swap):
        return self

    def pins(self, x):
        return [("sd", self.net, snap(x + TAP / 2))]


class Capacitor:
    """cap_cmim as the kit draws it; top plate taken up to the channel over it."""

    def __init__(self, top, bottom, size, side=1):
        self.top, self.bottom, self.size, self.side = top, bottom, size, side
        self.width = size + 1.2
        self.height = size + 1.2 + 2.5

    def mirrored(self, swap):
        return Capacitor(swap.get(self.top, self.top), self.bottom, self.size, -self.side)

    def top_x(self, x):
        return snap(x + 0.6 + self.size / 2 - 1.4 * self.side)

    def bottom_x(self, x):
        return snap(x + 0.6 + self.size / 2 + 1.6 * self.side)

    def pins(self, x):
        return [("sd", self.top, self.top_x(x)), ("sd", self.bottom, self.bottom_x(x))]


def strip_x(island, x, index):
    return snap(x + ACTIV_CONT + CONT / 2 + index * island.pitch)


def gate_x(island, x, index):
    return snap(strip_x(island, x, index) + CONT / 2 + STRIP_GATE + island.l / 2)


def chain(first, fingers):
    strips, gates = [first], []
    for gate, strip in fingers:
        gates.append(gate)
        strips.append(strip)
    return strips, gates


def mos(kind, w, l, first, fingers):
    strips, gates = chain(first, fingers)
    return Island(kind, w, l, strips, gates)


def unit(gate, drain, source):
    """Two fingers around a shared drain."""
    return [(gate, drain), (gate, source)]


def symmetric(swap, left, centre=()):
    """A row from its left half and centre: the right half is the mirror image."""
    return list(left) + list(centre) + [element.mirrored(swap) for element in reversed(left)]


class Core:
    """Regenerative pair, resets and output latch of one StrongARM, drawn by hand.

    Columns from the axis out: the inverter (m3 under m5 and the reset on shared
    and split gates, output in the middle strip) and the output NAND
    (q = !(op & qb)). Its mirror image carries on and qb. The latch wiring runs
    on Metal2 in the gap between the nmos and the pmos, in the order qb, op,
    clk, on, q from the bottom, so that op and on see mirrored neighbours; every
    gate contact sits on the middle level and steps to its wire.
    """

    # strip centres left of the axis: inverter s0 s1 s2, latch t0 t1 t2
    S2 = -0.60
    S1 = S2 - PITCH
    S0 = S1 - PITCH
    T2 = S0 - 1.02
    T1 = T2 - PITCH
    T0 = T1 - PITCH
    QB_CONTACT = T0 - PITCH
    TAP_X = -5.6
    NMOS = 3.0
    LEVELS = [round(3.0 + 0.45 + 0.55 * k, 3) for k in range(5)]   # qb, op, middle, on, q
    PMOS = LEVELS[-1] + 0.45
    INVERTER_P = 4.0
    RESET_P = 1.0
    LATCH_P = 3.0
    KEEPER_P = 0.3

    def __init__(self, s):
        self.s = s
        self.width = 2 * -self.TAP_X
        self.height = self.PMOS + self.INVERTER_P
        self.kind = "core"

    def mirrored(self, swap):
        return self

    def side_nets(self, side):
        s = self.s
        if side < 0:
            return {"d": f"dp_{s}", "q": f"q{s}"}
        return {"d": f"dn_{s}", "q": f"q{s}_b"}

    def pins(self, x):
        axis = x + self.width / 2
        found = []
        for side in (-1, 1):
            nets = self.side_nets(side)
            at = lambda value: snap(axis + side * -value)
            found += [("gate", nets["d"], at(self.S0)), ("gate", nets["d"], at(self.S2)),
                      ("gate", "vss", at(self.T2)), ("gate", nets["q"], at(self.T0)),
                      ("gate", "vss", at(self.TAP_X + TAP / 2))]
            found += [("sd", "vdd", at(value)) for value in (self.S0, self.S2, self.T0, self.T2)]
            found += [("sd", "vdd", at(self.TAP_X + TAP / 2))]
        return found

    def draw(self, drawing, x, ya, row, track_y):
        axis = x + self.width / 2
        qb_level, op_level, middle, on_level, q_level = self.LEVELS
        for side in (-1, 1):
            self.draw_half(drawing, lambda value, side=side: axis + side * -value, ya, row, track_y,
                           self.side_nets(side), side)
        left, right = (lambda value: axis + value), (lambda value: axis - value)

        def wire(y, *xs):
            drawing.rect("metal2", min(xs) - 0.15, ya + y - TRACK / 2, max(xs) + 0.15, ya + y + TRACK / 2)
            for xv in xs:
                via1_at(drawing, xv, ya + y)

        wire(q_level, left(self.T1), right(self.QB_CONTACT))
        wire(qb_level, right(self.T0), left(self.QB_CONTACT))
        wire(op_level, left(self.T2), left(self.S1), right(self.S0))
        wire(on_level, left(self.S0), right(self.S1), right(self.T2))
        wire(middle, left(self.S2), right(self.S2))
        # clk joins its spine on the axis
        drawing.square("via2", axis, ya + middle, VIA)
        drawing.rect("metal3", axis - SPINE / 2, ya + middle - 0.2, axis + SPINE / 2, ya + middle + 0.2)
        # well over both pmos halves and their taps
        drawing.rect("nwell", axis + self.TAP_X - 0.3, ya + self.PMOS - 0.45,
                     axis - self.TAP_X + 0.3, ya + self.PMOS + self.INVERTER_P + 0.31)

    def draw_half(self, drawing, at, ya, row, track_y, nets, side):
        draw = drawing.rect
        qb_level, op_level, middle, on_level, q_level = self.LEVELS
        pmos = self.PMOS

        def activ(x0, x1, y0, y1, p=False):
            draw("activ", at(x0), ya + y0, at(x1), ya + y1)
            if p:
                draw("psd", min(at(x0), at(x1)) - 0.18, ya + y0 - 0.30, max(at(x0), at(x1)) + 0.18, ya + y1 + 0.30)

        def strip(xv, y0, y1, c0, c1):
            """Metal1 strip y0..y1 with contacts over c0..c1."""
            cx = at(xv)
            count = max(1, int((c1 - c0 - 2 * ACTIV_CONT - CONT) / CONT_PITCH + 1e-6) + 1)
            for k in range(count):
                cy = (c0 + c1) / 2 if count == 1 else c0 + ACTIV_CONT + CONT / 2 + k * (c1 - c0 - 2 * ACTIV_CONT - CONT) / (count - 1)
                drawing.square("cont", cx, ya + cy, CONT)
            stub(drawing, cx, ya + y0, ya + y1)

        def poly(xv, y0, y1):
            draw("gatpoly", at(xv) - 0.065, ya + y0, at(xv) + 0.065, ya + y1)

        def bar(x0, x1, y):
            draw("gatpoly", at(x0), ya + y - PAD / 2, at(x1), ya + y + PAD / 2)

        def contact(xv, target):
            """Gate contact on the middle level, stepped on Metal1 to its wire's level."""
            drawing.square("gatpoly", at(xv), ya + middle, PAD)
            drawing.square("cont", at(xv), ya + middle, CONT)
            stub(drawing, at(xv), ya + min(middle, target) - 0.13, ya + max(middle, target) + 0.13)

        half = CONT / 2 + ACTIV_CONT
        f0, f1 = self.S0 + PITCH / 2, self.S1 + PITCH / 2
        g0, g1 = self.T0 + PITCH / 2, self.T1 + PITCH / 2
        down = lambda net: track_y[((row, "gate"), net)]
        up = lambda net: track_y[((row, "sd"), net)]
        # inverter nmos: d | gate | out | gate | d, both fingers joined under the activ
        activ(self.S0 - half, self.S2 + half, 0, self.NMOS)
        for xv in (self.S0, self.S2):
            strip(xv, down(nets["d"]) - ya - 0.145, self.NMOS, 0, self.NMOS)
            via1_at(drawing, at(xv), down(nets["d"]))
        strip(self.S1, 0, pmos + self.RESET_P, 0, self.NMOS)
        strip(self.S1, pmos, pmos + self.RESET_P, pmos, pmos + self.RESET_P)
        # inverter pmos: vdd | gate (4u) | out | clk (1u) | vdd; above the reset the
        # drain steps back from the reset gate's end
        activ(self.S0 - half, self.S1 + half, pmos, pmos + self.RESET_P, p=True)
        activ(self.S0 - half, self.S1 + 0.04, pmos, pmos + self.INVERTER_P, p=True)
        activ(self.S1 - half, self.S2 + half, pmos, pmos + self.RESET_P, p=True)
        strip(self.S0, pmos, up("vdd") - ya + 0.145, pmos, pmos + self.INVERTER_P)
        via1_at(drawing, at(self.S0), up("vdd"))
        strip(self.S2, pmos, up("vdd") - ya + 0.145, pmos, pmos + self.RESET_P)
        via1_at(drawing, at(self.S2), up("vdd"))
        poly(f0, -0.45, pmos + self.INVERTER_P + GATE_END)
        poly(f1, -0.45, self.NMOS + GATE_END)
        bar(f0 - 0.065, f1 + 0.065, -0.315)
        bar(self.S0, f0, middle)
        contact(self.S0, on_level if side < 0 else op_level)
        poly(f1, middle - PAD / 2, pmos + self.RESET_P + GATE_END)
        bar(f1 - 0.065, self.S2, middle)
        drawing.square("gatpoly", at(self.S2), ya + middle, PAD)
        drawing.square("cont", at(self.S2), ya + middle, CONT)
        # output NAND nmos: q | qb | na | op | vss in series, 3u
        activ(self.T0 - half, self.T2 + half, 0, self.NMOS)
        strip(self.T0, down(nets["q"]) - ya - 0.145, middle + 0.1, 0, self.NMOS)
        via1_at(drawing, at(self.T0), down(nets["q"]))
        strip(self.T1, 0, self.NMOS, 0, self.NMOS)
        strip(self.T2, down("vss") - ya - 0.145, self.NMOS, 0, self.NMOS)
        via1_at(drawing, at(self.T2), down("vss"))
        # output NAND pmos: vdd | qb (keeper 0.3u) | q | op (3u) | vdd
        activ(self.T0 - half, self.T1 + half, pmos, pmos + self.KEEPER_P, p=True)
        activ(self.T1 - half, self.T2 + half, pmos, pmos + self.KEEPER_P, p=True)
        activ(self.T1 - 0.04, self.T2 + half, pmos, pmos + self.LATCH_P, p=True)
        strip(self.T0, pmos, up("vdd") - ya + 0.145, pmos, pmos + self.KEEPER_P)
        via1_at(drawing, at(self.T0), up("vdd"))
        strip(self.T1, middle - 0.1, pmos + self.KEEPER_P, pmos, pmos + self.KEEPER_P)
        strip(self.T2, pmos, up("vdd") - ya + 0.145, pmos, pmos + self.LATCH_P)
        via1_at(drawing, at(self.T2), up("vdd"))
        # output jog from the nmos strip to the pmos strip
        draw("metal1", min(at(self.T0), at(self.T1)) - 0.08, ya + middle - 0.1,
             max(at(self.T0), at(self.T1)) + 0.08, ya + middle + 0.1)
        # latch gates g0 (the other output) and g1 (op), both shared
        poly(g0, -GATE_END, pmos + self.KEEPER_P + GATE_END)
        poly(g1, -GATE_END, pmos + self.LATCH_P + GATE_END)
        bar(g1 - 0.065, self.T2, middle)
        contact(self.T2, op_level if side < 0 else on_level)
        bar(self.QB_CONTACT, g0 + 0.065, middle)
        contact(self.QB_CONTACT, qb_level if side < 0 else q_level)
        # taps: substrate under, well over
        tap_x = self.TAP_X
        draw("activ", at(tap_x), ya, at(tap_x + TAP), ya + TAP)
        draw("psd", min(at(tap_x), at(tap_x + TAP)) - 0.03, ya - 0.03, max(at(tap_x), at(tap_x + TAP)) + 0.03, ya + TAP + 0.03)
        tap_contacts(drawing, min(at(tap_x), at(tap_x + TAP)), ya)
        centre = at(tap_x + TAP / 2)
        stub(drawing, centre, down("vss") - 0.145, ya + 0.5)
        via1_at(drawing, centre, down("vss"))
        draw("activ", at(tap_x), ya + pmos, at(tap_x + TAP), ya + pmos + TAP)
        tap_contacts(drawing, min(at(tap_x), at(tap_x + TAP)), ya + pmos)
        stub(drawing, centre, ya + pmos + 0.3, up("vdd") + 0.145)
        via1_at(drawing, centre, up("vdd"))


def strongarm(s):
    """Rows of one StrongARM about its axis, bottom to top."""
    swap = phase_swap(s)
    n = lambda name: f"{name}_{s}"
    hp, clk, tail = f"hold_{s}p", f"clk_{s}", n("tail")
    dp = n("dp")
    trim = [f"trim_{s}{bit}" for bit in range(6)]
    trim_b = [n(f"trim{bit}_b") for bit in range(5)]
    sign, bank_p = n("sign_b"), n("bank_p")
    # input pair interdigitated, clocked tail in the middle, dummies at the ends
    a, b = unit(hp, dp, tail), unit(swap[hp], swap[dp], tail)
    strips, gates = chain(tail, [("vss", tail)] + a + b + a + b + unit(clk, "vss", tail) * 2)
    r_strips, r_gates = mirror_chain(strips, gates, swap)
    pair = Island("n", 2.0, 0.13, strips + r_strips[1:], gates + r_gates)
    check_symmetric(pair, swap)
    row_pair = [pair]
    # trim switches and dp reset, largest bit outside
    switch_w = [0.85, 0.765, 1.5, 2.76, 6.49]
    switches = []
    for bit in range(5):
        cp = n(f"cp{bit}")
        if bit == 0:
            switches.append(mos("p", switch_w[0], 0.13, cp, [(trim_b[0], dp)]))
        else:
            switches.append(mos("p", switch_w[bit], 0.13, cp, unit(trim_b[bit], dp, cp)))
    reset = mos("p", 1.0, 0.13, "vdd", unit(clk, dp, "vdd"))
    # hung from the top of the row, so that the short switches' dp and cp strips
    # do not run side by side up to the channel (they coupled 1.8 fF a bit)
    for element in switches + [reset]:
        element.top = True
    # the capacitor side of a tall switch is contacted at its top end only, so
    # that its Metal1 does not run beside dp's
    for bit, element in enumerate(switches):
        element.light = {n(f"cp{bit}"), n(f"cn{bit}")}
    row_switch = symmetric(swap, [Tap("p")] + switches[::-1] + [reset])
    # trim capacitors and bank drivers
    cap_w = [0.95, 1.315, 2.055, 3.34, 6.585]
    caps = [mos("n", cap_w[bit], 0.3, bank_p, unit(n(f"cp{bit}"), bank_p, bank_p)) for bit in range(5)]
    driver = mos("n", 4.0, 0.13, "vss", unit(sign, bank_p, "vss") + unit(sign, bank_p, "vss"))
    row_caps = symmetric(swap, [Tap("n"), driver] + caps[::-1])
    # trim bit inverters and the sign inverter, static
    logic_p = [Tap("p")] + [mos("p", 0.6, 0.13, "vdd", [(trim[bit], trim_b[bit])]) for bit in range(5)]
    logic_p += [mos("p", 1.0, 0.13, "vdd", [(trim[5], sign)]), mos("p", 0.5, 0.13, "vdd", [(sign, bank_p)]),
                mos("p", 0.5, 0.13, n("bank_n"), [(trim[5], "vdd")]), Tap("p")]
    logic_n = [Tap("n")] + [mos("n", 0.3, 0.13, "vss", [(trim[bit], trim_b[bit])]) for bit in range(5)]
    logic_n += [mos("n", 0.5, 0.13, "vss", [(trim[5], sign)]), Tap("n")]
    return [("n", [Tap("n")] + row_pair + [Tap("n")]), ("core", [Core(s)]), ("p", row_switch),
            ("n", row_caps), ("p", logic_p), ("n", logic_n)]


def mirror_chain(strips, gates, swap):
    name = lambda net: swap.get(net, net)
    return [name(net) for net in strips[::-1]], [name(net) for net in gates[::-1]]


def check_symmetric(island, swap):
    name = lambda net: swap.get(net, net)
    if island.strips != [name(net) for net in island.strips[::-1]] or \
            island.gates != [name(net) for net in island.gates[::-1]]:
        raise ValueError("island is not its own mirror image")


def integrator(s):
    """Rows of one integrator about its axis, bottom to top (pmos, nmos)."""
    swap = phase_swap(s)
    hp, hn = f"hold_{s}p", f"hold_{s}n"
    tail, sink, pre, int_ = f"itail_{s}", f"isink_{s}", f"pre_{s}", f"int_{s}"
    row_p = symmetric(swap, [Tap("p"), mos("p", 2.0, 0.13, "vdd", unit(pre, hp, "vdd"))],
                      [mos("p", 2.0, 0.13, hp, [(pre, hn)])])
    # input pair interdigitated with dummies; inp pulls hold n
    strips, gates = chain(tail, [("vss", tail)] + unit("inp", hn, tail) + unit("inn", hp, tail))
    r_strips, r_gates = mirror_chain(strips, gates, swap)
    pair = Island("n", 1.25, 0.13, strips + r_strips[1:], gates + r_gates)
    check_symmetric(pair, swap)
    row_n = symmetric(swap, [Tap("n"), mos("n", 2.0, 0.26, "vss", unit("vbn", sink, "vss")),
                             mos("n", 1.5, 0.13, sink, [(int_, tail)])], [pair])
    return [("p", row_p), ("n", row_n)]


def column(s):
    """Rows of phase s about its axis, bottom to top."""
    swap = phase_swap(s)
    caps = symmetric(swap, [Capacitor(f"hold_{s}p", "vss", 6.5)])
    return [("cap", caps)] + integrator(s) + strongarm(s)


class Drawing:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))


def place(rows):
    """x of every element about the axis x = 0; returns rows and the column's half width."""
    placed = []
    for kind, elements in rows:
        gap = 1.0 if kind == "cap" else ISLAND_GAP
        total = sum(element.width for element in elements) + gap * (len(elements) - 1)
        xs, x = [], -total / 2
        for element in elements:
            xs.append(snap(x))
            x += element.width + gap
        placed.append((kind, elements, xs))
    half = max(-xs[0] for _, _, xs in placed)
    return placed, half


def plan(placed, half, swap):
    """Channels, the nets' spans in each and spines, all mirror symmetric about x = 0."""
    channels, spans = [], {}
    for index, (kind, elements, xs) in enumerate(placed):
        for side in ("gate", "sd"):
            if kind == "cap" and side == "gate":
                continue
            channels.append((index, side))
            spans[(index, side)] = {}
        for element, x in zip(elements, xs):
            for side, net, xv in element.pins(x):
                span = spans[(index, side)].setdefault(net, [xv, xv])
                span[0], span[1] = min(span[0], xv), max(span[1], xv)
    order = {channel: position for position, channel in enumerate(channels)}
    nets = {}
    for channel, found in spans.items():
        for net, span in found.items():
            if net not in POWER and net not in GLOBAL:
                nets.setdefault(net, []).append((order[channel], span))
    # the capacitors' stacks hold Metal3 in the bottom channel
    taken = [(xv, 0, 0) for _, _, xv in pins_of(placed[0])]
    spines = {}

    def free(xv, first, last):
        return abs(xv) < half + 1.0 and all(abs(xv - other) >= SPINE_PITCH - 1e-6 or b < first or a > last
                                            for other, a, b in taken)

    def reach(net):
        return min(c for c, _ in nets[net]), max(c for c, _ in nets[net])

    def centre(net):
        return sorted((span[0] + span[1]) / 2 for _, span in nets[net])[len(nets[net]) // 2]

    spread = [net for net in nets if len(nets[net]) > 1]
    for net in sorted(spread, key=lambda net: (not net.startswith("clk"), -len(nets[net]), net)):
        if net in spines:
            continue
        first, last = reach(net)
        other = swap.get(net)
        if other in spread and other != net:
            # a pair: the net whose pins lie left takes a left spine, its twin the mirror place
            if centre(net) > centre(other):
                net, other = other, net
            first, last = min(reach(net)[0], reach(other)[0]), max(reach(net)[1], reach(other)[1])
        elif free(0.0, first, last):
            # a shared net on the axis
            spines[net] = [(0.0, first, last)]
            taken.append((0.0, first, last))
            continue
        elif net.startswith("clk"):
            raise RuntimeError(f"{net} needs the axis")
        slot = min(-1, round(-abs(centre(net)) / SPINE_PITCH))
        for step in range(400):
            xv = snap((slot + (step + 1) // 2 * (1 if step % 2 else -1)) * SPINE_PITCH)
            if xv < -SPINE_PITCH / 2 and free(xv, first, last) and free(-xv, first, last):
                break
        else:
            raise RuntimeError(f"no spine place for {net}")
        if other in spread and other != net:
            spines[net] = [(xv,) + reach(net)]
            spines[other] = [(-xv,) + reach(other)]
        else:
            spines[net] = [(xv, first, last), (-xv, first, last)]
        taken += [(xv, first, last), (-xv, first, last)]
    for net, places in spines.items():
        for xv, _, _ in places:
            for _, span in nets[net]:
                span[0], span[1] = min(span[0], xv), max(span[1], xv)
    for channel, found in spans.items():
        for net in found:
            if net in GLOBAL:
                found[net] = [-half - 1.0, half + 1.0]
    return channels, spans, spines


def pins_of(row):
    kind, elements, xs = row
    return [pin for element, x in zip(elements, xs) for pin in element.pins(x)]


def pack(found, side, swap):
    """Tracks of one channel, farthest from the devices first.

    Power rails stand outermost. The two nets of a pair whose spans overlap run
    on neighbouring tracks of one span nearest the devices, between vss
    guard tracks, so that each sees one guard and its twin. Every other net, and each pair that does not overlap, takes the
    first track where all its pieces fit, in an order that keeps the mirror.
    """
    bundles, units, done = [], [], set()
    for net in sorted(found):
        if net in done or net in POWER:
            continue
        other = swap.get(net)
        if other and other != net and other in found:
            done |= {net, other}
            a, b = sorted((net, other), key=lambda name: found[name][0])
            if found[a][1] + TRACK_GAP > found[b][0]:
                union = [min(found[a][0], found[b][0]), max(found[a][1], found[b][1])]
                found[a][:], found[b][:] = union, list(union)
                bundles.append((a, b))
            else:
                units.append([a, b])
        else:
            done.add(net)
            units.append([net])
    levels = []
    for names in sorted(units, key=lambda names: (min(found[n][0] for n in names), names)):
        for level in levels:
            if all(found[n][0] > found[m][1] + TRACK_GAP or found[m][0] > found[n][1] + TRACK_GAP
                   for n in names for m in level):
                level.extend(names)
                break
        else:
            levels.append(list(names))
    near = [[f"vss:{side}0"]] if bundles else []
    for index, (a, b) in enumerate(bundles):
        near += [[a], [b], [f"vss:{side}{index + 1}"]]
    rails = [[net] for net in POWER if net in found]
    if side == "sd":
        return near + levels + rails
    return rails + levels[::-1] + near[::-1]


def build(out):
    rows_a, rows_b = column("a"), column("b")
    placed_a, half = place(rows_a)
    placed_b, _ = place(rows_b)
    channels, spans, spines = plan(placed_a, half, phase_swap("a"))
    rename = lambda net: net.replace("_a", "_b").replace("hold_ap", "hold_bp").replace("hold_an", "hold_bn") \
        .replace("qa", "qb") if net not in POWER and net not in GLOBAL else net
    offset_a = half + 3.0
    offset_b = offset_a + 2 * half + COLUMN_GAP
    width = offset_b + half + 3.0
    drawing = Drawing("rx_slicer")
    draw = drawing.rect
    # vertical stack, the same for both columns
    track_y, row_y, y = {}, {}, 0.0
    for index, (kind, elements, xs) in enumerate(placed_a):
        if kind != "cap":
            y = place_tracks(pack(spans[(index, "gate")], "gate", phase_swap("a")), (index, "gate"), y, track_y)
            y += CHANNEL_MARGIN + PAD + PAD_GAP
        row_y[index] = y
        y += max(element.height for element in elements) + CHANNEL_MARGIN
        y = place_tracks(pack(spans[(index, "sd")], "sd", phase_swap("a")), (index, "sd"), y, track_y) + 0.4
    height = y
    left, right = 0.0, width
    for offset, placed, name in ((offset_a, placed_a, lambda net: net), (offset_b, placed_b, rename)):
        column_track_y = {(channel, name(net)): ty for (channel, net), ty in track_y.items()}
        for (channel, net), ty in track_y.items():
            if net in POWER or net in GLOBAL or net.startswith("vss:"):
                continue
            x0, x1 = spans[channel][net]
            grow = max(0.2, (0.6 - (x1 - x0)) / 2)
            draw("metal2", offset + x0 - grow, ty - TRACK / 2, offset + x1 + grow, ty + TRACK / 2)
        for net, places in spines.items():
            for xv, first, last in places:
                ys = [track_y[(channels[c], net)] for c in range(first, last + 1) if (channels[c], net) in track_y]
                draw("metal3", offset + xv - SPINE / 2, min(ys) - 0.15, offset + xv + SPINE / 2, max(ys) + 0.15)
                for ty in ys:
                    drawing.square("via2", offset + xv, ty, VIA)
        for index, (kind, elements, xs) in enumerate(placed):
            ya = row_y[index]
            tallest = max(element.height for element in elements)
            for element, x in zip(elements, xs):
                if isinstance(element, Island):
                    drop = tallest - element.height if element.top else 0.0
                    draw_island(drawing, element, offset + x, ya + drop, index, column_track_y)
                elif isinstance(element, Tap):
                    draw_tap(drawing, element, offset + x, ya, index, column_track_y)
                elif isinstance(element, Capacitor):
                    draw_capacitor(drawing, element, offset + x, ya, index, column_track_y)
                else:
                    element.draw(drawing, offset + x, ya, index, column_track_y)
    # rails and shared tracks over the whole width
    for (channel, net), ty in track_y.items():
        if net in POWER:
            draw("metal2", left, ty - RAIL / 2, right, ty + RAIL / 2)
        elif net.startswith("vss:"):
            draw("metal2", left, ty - TRACK / 2, right, ty + TRACK / 2)
        elif net in GLOBAL:
            draw("metal2", offset_a - half - 1.0, ty - TRACK / 2, offset_b + half + 1.0, ty + TRACK / 2)
    # nwell over pmos rows, full width
    for index, (kind, elements, xs) in enumerate(placed_a):
        if kind == "p":
            lows = [ty for (channel, _), ty in track_y.items() if channel == (index, "gate")]
            highs = [ty for (channel, _), ty in track_y.items() if channel == (index, "sd")]
            draw("nwell", left + 1.6, min(lows) - 0.6, right - 1.6, max(highs) + 0.6)
    # power spines at both edges and between the columns
    middle = (offset_a + half + offset_b - half) / 2
    for xs, net in ((left + 0.5, "vss"), (left + 1.5, "vdd"), (right - 0.5, "vss"), (right - 1.5, "vdd"),
                    (middle - 0.6, "vss"), (middle + 0.6, "vdd")):
        ys = [ty for (channel, name), ty in track_y.items() if name.split(":")[0] == net]
        draw("metal3", xs - 0.3, min(ys) - RAIL / 2, xs + 0.3, max(ys) + RAIL / 2)
        for ty in ys:
            drawing.square("via2", xs, ty, VIA)
    label_ports(drawing, track_y, spans, offset_a, offset_b, rename)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.lib.write_gds(str(out))
    return width, height


def place_tracks(tracks, channel, y, track_y):
    for index, nets in enumerate(tracks):
        size = RAIL if nets[0] in POWER else TRACK
        y += (size / 2) if index == 0 else (size / 2 + TRACK_SPACE)
        for net in nets:
            track_y[(channel, net)] = snap(y)
        y += size / 2
    return y


def stub(drawing, x, y0, y1):
    drawing.rect("metal1", x - 0.08, y0, x + 0.08, y1)


def via1_at(drawing, x, y):
    drawing.square("via1", x, y, VIA)
    drawing.rect("metal1", x - 0.11, y - 0.21, x + 0.11, y + 0.21)


def tap_contacts(drawing, x, y):
    for cx in (x + 0.22, x + 0.56):
        for cy in (y + 0.22, y + 0.56):
            drawing.square("cont", cx, cy, CONT)
    drawing.rect("metal1", x + 0.14, y + 0.09, x + 0.64, y + 0.69)


def draw_island(drawing, island, x, ya, row, track_y):
    draw = drawing.rect
    half = ACTIV_CONT + CONT / 2
    for index, w in enumerate(island.widths):
        draw("activ", strip_x(island, x, index) - half, ya, strip_x(island, x, index + 1) + half, ya + w)
        if island.kind == "p":
            draw("psd", strip_x(island, x, index) - half - 0.18, ya - 0.30,
                 strip_x(island, x, index + 1) + half + 0.18, ya + w + 0.30)
    for index, net in enumerate(island.strips):
        cx = strip_x(island, x, index)
        near = [island.widths[k] for k in (index - 1, index) if 0 <= k < len(island.widths)]
        w = min(near)
        base = ya
        if net in island.light and w > 1.2:
            base, w = ya + w - 1.0, 1.0
        count = max(1, int((w - 2 * ACTIV_CONT - CONT) / CONT_PITCH + 1e-6) + 1)
        for k in range(count):
            cy = base + w / 2 if count == 1 else base + ACTIV_CONT + CONT / 2 + k * (w - 2 * ACTIV_CONT - CONT) / (count - 1)
            drawing.square("cont", cx, cy, CONT)
        ty = track_y[((row, "sd"), net)]
        stub(drawing, cx, base, max(ty, twin_y(track_y, (row, "sd"), net)) + 0.145)
        via1_at(drawing, cx, ty)
    for index, net in enumerate(island.gates):
        gx = gate_x(island, x, index)
        w = island.widths[index]
        pad = max(PAD, island.l)
        draw("gatpoly", gx - island.l / 2, ya - PAD_GAP - PAD / 2, gx + island.l / 2, ya + w + GATE_END)
        draw("gatpoly", gx - pad / 2, ya - PAD_GAP - PAD, gx + pad / 2, ya - PAD_GAP)
        cy = ya - PAD_GAP - PAD / 2
        drawing.square("cont", gx, cy, CONT)
        ty = track_y[((row, "gate"), net)]
        stub(drawing, gx, min(ty, twin_y(track_y, (row, "gate"), net)) - 0.145, cy + 0.13)
        via1_at(drawing, gx, ty)


TWINS = {**phase_swap("a"), **phase_swap("b")}


def twin_y(track_y, channel, net):
    """Track of the net's twin in this channel, else its own: the stubs of a pair
    run to the farther of the two tracks, so that both have stubs of one length."""
    return track_y.get((channel, TWINS.get(net)), track_y[(channel, net)])


def draw_tap(drawing, tap, x, ya, row, track_y):
    drawing.rect("activ", x, ya, x + TAP, ya + TAP)
    if tap.kind == "n":
        drawing.rect("psd", x - 0.03, ya - 0.03, x + TAP + 0.03, ya + TAP + 0.03)
    tap_contacts(drawing, x, ya)
    ty = track_y[((row, "sd"), tap.net)]
    stub(drawing, x + TAP / 2, ya + 0.5, ty + 0.145)
    via1_at(drawing, x + TAP / 2, ty)


def draw_capacitor(drawing, capacitor, x, ya, row, track_y):
    """cap_cmim: Metal5 bottom plate, MIM, Vmim array, TopMetal1 top plate."""
    draw = drawing.rect
    size = capacitor.size
    cx0, cy0 = x + 0.6, ya + 0.6
    draw("metal5", cx0 - 0.6, cy0 - 0.6, cx0 + size + 0.6, cy0 + size + 0.6)
    draw("mim", cx0, cy0, cx0 + size, cy0 + size)
    draw("topmetal1", cx0 + 0.1, cy0 + 0.1, cx0 + size - 0.1, cy0 + size - 0.1)
    count = int((size - 0.52 * 2 - 0.42) / 1.26 + 1e-6) + 1
    for i in range(count):
        for j in range(count):
            drawing.rect("vmim", cx0 + 0.52 + i * 1.26, cy0 + 0.52 + j * 1.26,
                         cx0 + 0.94 + i * 1.26, cy0 + 0.94 + j * 1.26)
    # top plate up through TopVia1 to a Metal5 island, then down to its Metal2 track
    tx = capacitor.top_x(x)
    ty = track_y[((row, "sd"), capacitor.top)]
    land = cy0 + size + 0.6 + 1.6
    draw("topmetal1", tx - 0.82, cy0 + size - 0.1, tx + 0.82, land + 0.82)
    drawing.square("topvia1", tx, land, 0.42)
    drawing.square("metal5", tx, land, 0.62)
    stack_down(drawing, tx, land, ty)
    # bottom plate down to the vss rail
    bx = capacitor.bottom_x(x)
    by = cy0 + size + 0.3
    vy = track_y[((row, "sd"), capacitor.bottom)]
    drawing.square("via4", bx, by, VIA)
    drawing.rect("metal4", bx - 0.145, by - 0.145, bx + 0.145, by + 1.145)
    stack_down(drawing, bx, by + 1.0, vy, from_metal5=False)


def stack_down(drawing, x, y, track, from_metal5=True):
    """Metal5 (or Metal4) at y down to a Metal2 track at the same x."""
    if from_metal5:
        drawing.square("via4", x, y, VIA)
        drawing.rect("metal4", x - 0.145, y - 0.3, x + 0.145, y + 0.3)
    drawing.square("via3", x, y, VIA)
    drawing.rect("metal3", x - 0.145, min(y, track) - 0.145, x + 0.145, max(y, track) + 0.145)
    drawing.square("via2", x, track, VIA)


PORTS = ["inp", "inn", "int_a", "pre_a", "clk_a", "int_b", "pre_b", "clk_b"] + \
    [f"trim_a{bit}" for bit in range(5, -1, -1)] + [f"trim_b{bit}" for bit in range(5, -1, -1)] + \
    ["qa", "qb", "vbn", "vdd", "vss"]
PROBES = ["hold_ap", "hold_an", "hold_bp", "hold_bn"]


def label_ports(drawing, track_y, spans, offset_a, offset_b, rename):
    for net in PORTS + PROBES:
        phase_b = net.endswith("_b") or net.startswith(("trim_b", "hold_b")) or net == "qb"
        local = net
        if phase_b:
            local = {"qb": "qa"}.get(net, net.replace("_b", "_a").replace("trim_b", "trim_a").replace("hold_b", "hold_a"))
        found = sorted((channel, ty) for (channel, name), ty in track_y.items() if name == local)
        if not found:
            raise RuntimeError(f"port {net} has no track")
        channel, ty = found[0]
        offset = offset_b if phase_b else offset_a
        if net in POWER:
            x = 2.0
        else:
            x = offset + (spans[channel][local][0] + spans[channel][local][1]) / 2
        if net in PORTS:
            drawing.rect("metal2_pin", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            drawing.label("metal2_pin", net, x, ty)
        else:
            drawing.label("metal2_text", net, x, ty)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "gds" / "rx_slicer.gds")
    args = parser.parse_args(argv)
    width, height = build(args.out)
    print(f"rx_slicer: {width:.2f} x {height:.2f} um -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
