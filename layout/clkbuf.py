# Core-clock buffer layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, nm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "clkbuf.gds")

# Row heights and rails, um
Y_NMOS = 1.5
Y_PMOS = 8.5
VSS_RAIL = (-0.3, 0.7)
VDD_RAIL = (14.5, 15.5)
NDRAIN = (7.0, 7.3)
PDRAIN = (7.6, 7.9)
OUT_VIA_Y = 7.45
LOAD_L = 5.5
BIAS_L = 21.0
BIAS_W = 0.75

d = Drawing("clkbuf")
tracks = {}


def metal1_strips(cell):
    """Give the x spans of a device's source and drain strips, left to right."""
    layer = d.layout.find_layer(8, 0)
    spans = sorted({(round(s.bbox().left * 0.001, 3), round(s.bbox().right * 0.001, 3))
                    for s in cell.shapes(layer).each() if s.is_box()})
    return spans


def place(name, x, y, **params):
    cell = d.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    d.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))
    return cell


def attach(net, x, y0, y1, layer="Metal2"):
    """Note a vertical line of NET at x from y0 to y1, for its Metal3 track."""
    tracks.setdefault(net, []).append((x, min(y0, y1), max(y0, y1), layer))


def gate_strap(x0, fingers, y_strap):
    """Join the gate fingers by poly at y_strap and contact them on the left; give the pad centre."""
    left = x0 - 0.62
    right = max(f[1] for f in fingers)
    d.box("GatPoly", left, y_strap, right, y_strap + 0.30)
    d.box("Cont", x0 - 0.55, y_strap + 0.07, x0 - 0.39, y_strap + 0.23)
    d.box("Metal1", x0 - 0.62, y_strap - 0.02, x0 - 0.32, y_strap + 0.32)
    return x0 - 0.47, y_strap + 0.15


def mos(kind, x0, w, l, ng, source="rail", drain_bus=None):
    """Place one transistor with its gate strapped; give its gate pad, drain strips and height."""
    y0 = Y_NMOS if kind == "nmos" else Y_PMOS
    params = dict(w=f"{w}u", l=f"{l}u", ng=ng)
    cell = place(kind, x0, y0, **params)
    h = round(w / ng, 3)
    strips = [(x0 + a, x0 + b) for a, b in metal1_strips(cell)]
    poly = d.layout.find_layer(5, 0)
    fingers = sorted({(x0 + s.bbox().left * 0.001, x0 + s.bbox().right * 0.001)
                      for s in cell.shapes(poly).each() if s.is_box()})
    sources = strips[0::2]
    drains = strips[1::2]
    if kind == "nmos":
        gate = gate_strap(x0, fingers, y0 - 0.48)
        if source == "rail":
            for a, b in sources:
                d.box("Metal1", a, VSS_RAIL[1] - 0.1, b, y0)
    else:
        gate = gate_strap(x0, fingers, y0 + h + 0.18)
        if source == "rail":
            for a, b in sources:
                d.box("Metal1", a, y0 + h, b, VDD_RAIL[0] + 0.1)
    if drain_bus is not None:
        lo, hi = drain_bus
        for a, b in drains:
            if kind == "nmos":
                d.box("Metal1", a, y0 + h, b, hi)
            else:
                d.box("Metal1", a, lo, b, y0)
        d.box("Metal1", drains[0][0], lo, drains[-1][1], hi)
    return dict(gate=gate, sources=sources, drains=drains, h=h, right=max(s[1] for s in strips) + 0.07,
                top=y0 + h)


def via12(x, y):
    d.via(x, y, "Metal1", "Metal2")


def inverter(x0, wn, ngn, wp, ngp, net_in, net_out, ln=0.13, lp=0.13):
    """Draw an inverter column: NMOS below, PMOS above, gates and drains joined."""
    n = mos("nmos", x0, wn, ln, ngn, drain_bus=NDRAIN)
    p = mos("pmos", x0, wp, lp, ngp, drain_bus=PDRAIN)
    drains = n["drains"] + p["drains"]
    left = min(a for a, _ in drains)
    right = max(b for _, b in drains)
    d.box("Metal1", left, NDRAIN[0], right, PDRAIN[1])
    xg, yn = n["gate"]
    _, yp = p["gate"]
    via12(xg, yn)
    via12(xg, yp)
    d.box("Metal2", xg - 0.15, yn, xg + 0.15, yp)
    attach(net_in, xg, yn, yp)
    xo = (left + right) / 2
    via12(xo, OUT_VIA_Y)
    attach(net_out, xo, OUT_VIA_Y, OUT_VIA_Y)
    return max(n["right"], p["right"])


def route(net, y, label=None):
    """Run NET's Metal3 track at y and drop a via onto every Metal2 line it serves."""
    points = tracks[net]
    xs = [p[0] for p in points]
    d.box("Metal3", min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)
    for x, y0, y1, layer in points:
        if not (y0 <= y <= y1):
            d.box(layer, x - 0.15, min(y0, y) - 0.1, x + 0.15, max(y1, y) + 0.1)
        if layer == "Metal2":
            d.via(x, y, "Metal2", "Metal3")
            d.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        else:
            d.via(x, y, "Metal3", "Metal4")
            d.box("Metal4", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        d.box("Metal3", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    if label:
        x = max(xs) if label == "right" else min(xs)
        d.label(net, "Metal3", x - 0.15, y - 0.1, x + 0.15, y + 0.1)


# Each column: NMOS width and fingers, PMOS width and fingers, input, output, NMOS and PMOS lengths.
# Phase p uses the entries as written and phase n swaps the suffixes.
chain = [
    (6.8, 4, 12.0, 4, "a", "b", 0.18, 0.13),    # slicer, next to the centre
    (5.0, 1, 10.0, 2, "b", "c", 0.13, 0.13),    # stage
    (1.0, 1, 2.0, 1, "c", "fb", 0.13, 0.13),    # feedback tap, or its dummy
    (1.0, 1, 2.0, 1, "c", "mon", 0.13, 0.13),   # monitor tap
    (8.0, 2, 19.0, 4, "c", "clk", 0.13, 0.13),  # driver
    (4.0, 1, 8.0, 2, "clk", "clk", 0.13, 0.13),  # cross leg, outermost
]


def device_width(ng, l):
    return ng * (l + 0.38) + 0.30


def column_width(ngn, ngp, ln, lp):
    return max(device_width(ngn, ln), device_width(ngp, lp)) + 0.02


def nets(entry, phase):
    net_in, net_out = entry[4], entry[5]
    if net_in == "clk":
        # The cross leg of phase p drives clk_n from clk_p, as in the schematic.
        return f"clk_{phase}", f"clk_{'n' if phase == 'p' else 'p'}"
    if net_out == "fb":
        return f"c_{phase}", "fb" if phase == "p" else "dummy"
    return f"{net_in}_{phase}", f"{net_out}_{phase}"


# place phase p to the right of the centre and phase n mirrored to the left
print("placing the phase chains")
GAP = 1.4
CENTRE = -0.6
x_right = CENTRE + GAP
x_left = CENTRE - GAP
for entry in chain:
    wn, ngn, wp, ngp, _, _, ln, lp = entry
    width = column_width(ngn, ngp, ln, lp)
    net_in, net_out = nets(entry, "p")
    inverter(x_right, wn, ngn, wp, ngp, net_in, net_out, ln=ln, lp=lp)
    x_right += width + GAP
    x_left -= width
    net_in, net_out = nets(entry, "n")
    inverter(x_left, wn, ngn, wp, ngp, net_in, net_out, ln=ln, lp=lp)
    x_left -= GAP
chain_left = x_left - 0.5
chain_right = x_right

# place bias and pre-amplifier on the left, NMOS only
print("placing the bias, pre-amplifier and resistors")
x = chain_left - 31.0
section_left = x

# place the 50 uA diode with its gate strapped to its drain
diode = mos("nmos", x, 6.6, 0.5, 1, drain_bus=(Y_NMOS + 6.9, Y_NMOS + 7.2))
xd = diode["gate"]
via12(*xd)
d.box("Metal1", diode["drains"][0][0], Y_NMOS + 6.9, diode["drains"][0][1] + 0.5, Y_NMOS + 7.2)
via12(diode["drains"][0][1] + 0.3, Y_NMOS + 7.05)
d.box("Metal2", xd[0] - 0.15, xd[1], xd[0] + 0.15, Y_NMOS + 7.15)
d.box("Metal2", xd[0] - 0.15, Y_NMOS + 6.95, diode["drains"][0][1] + 0.45, Y_NMOS + 7.15)
attach("ib", xd[0], xd[1], Y_NMOS + 7.0)
x = diode["right"] + 1.5

# place the tail mirror
tail = mos("nmos", x, 66.0, 0.5, 15, drain_bus=(Y_NMOS + 4.7, Y_NMOS + 5.0))
xt = tail["gate"]
via12(*xt)
attach("ib", xt[0], xt[1], xt[1])
tp_x = (tail["drains"][0][0] + tail["drains"][-1][1]) / 2
x = tail["right"] + 1.5

# place the pre-amplifier pair common-centroid, xpair_p halves outside and xpair_n halves inside
pair = []
for gate_net, drain_net in (("i_p", "u_n"), ("i_n", "u_p"), ("i_n", "u_p"), ("i_p", "u_n")):
    dev = mos("nmos", x, 3.0, 0.18, 1, source="m2", drain_bus=(Y_NMOS + 3.3, Y_NMOS + 3.6))
    xg, yg = dev["gate"]
    via12(xg, yg)
    if gate_net == "i_n":
        # Lift the i_n gates onto their own track, clear of the i_p track between them.
        d.box("Metal2", xg - 0.15, yg, xg + 0.15, Y_NMOS + 0.5)
        attach(gate_net, xg, yg, Y_NMOS + 0.5)
    else:
        attach(gate_net, xg, yg, yg)
    xs = (dev["sources"][0][0] + dev["sources"][0][1]) / 2
    via12(xs, Y_NMOS + 1.5)
    xdr = (dev["drains"][0][0] + dev["drains"][0][1]) / 2
    via12(xdr, Y_NMOS + 3.45)
    attach(drain_net, xdr, Y_NMOS + 3.45, Y_NMOS + 3.45)
    pair.append(dev)
    x = dev["right"] + 1.0

# join the pair sources to the tail drain on Metal2
y_mid = Y_NMOS + 1.5
d.box("Metal2", tp_x - 0.15, y_mid - 0.1, pair[-1]["sources"][0][1] + 0.07, y_mid + 0.1)
via12(tp_x, Y_NMOS + 4.85)
d.box("Metal2", tp_x - 0.15, y_mid - 0.1, tp_x + 0.15, Y_NMOS + 4.95)

# stand the pre-amplifier loads above the pair, bottom contact to its drain track
for dev, drain_net in ((pair[1], "u_p"), (pair[2], "u_n")):
    xr = dev["drains"][0][0] - 0.35
    place("rppd", xr, Y_PMOS, w="1u", l=f"{LOAD_L}u", b="0")
    d.box("Metal1", xr + 0.02, Y_PMOS + LOAD_L + 0.13, xr + 0.98, VDD_RAIL[0] + 0.1)
    xv = xr + 0.5 + 0.8
    d.box("Metal1", xr + 0.02, Y_PMOS - 0.43, xv + 0.15, Y_PMOS - 0.13)
    via12(xv, Y_PMOS - 0.28)
    attach(drain_net, xv, Y_PMOS - 0.28, Y_PMOS - 0.28)

# stand each slicer bias resistor just outside its own chain, clear of the NWell, fed from its output
pair_end = x
for net, xr in (("a_p", chain_right + 2.0), ("a_n", chain_left - 2.5)):
    place("rppd", xr, Y_NMOS, w=f"{BIAS_W}u", l=f"{BIAS_L}u", b="0")
    d.box("Metal1", xr - 0.65, Y_NMOS - 0.43, xr + 0.48, Y_NMOS - 0.13)
    via12(xr - 0.5, Y_NMOS - 0.28)
    attach("clk" + net[1:], xr - 0.5, Y_NMOS - 0.28, Y_NMOS - 0.28)
    via12(xr + 0.25, Y_NMOS + BIAS_L + 0.28)
    attach(net, xr + 0.25, Y_NMOS + BIAS_L + 0.28, Y_NMOS + BIAS_L + 0.28)
assert pair_end < chain_left - 3.5

# tie the substrate under the vss rail and the wells under the vdd rail
cell_left = section_left - 1.0
cell_right = chain_right + 0.5
d.box("Metal1", cell_left, VSS_RAIL[0], cell_right, VSS_RAIL[1])
d.box("Metal1", section_left - 0.5, VDD_RAIL[0], cell_right, VDD_RAIL[1])
x = section_left
while x + 1.0 < cell_right:
    place("ptap1", x, VSS_RAIL[0], w="1u", l="1u")
    x += 3.0
x = chain_left + 0.5
while x + 1.0 < cell_right - 0.5:
    place("ntap1", x, VDD_RAIL[0], w="1u", l="1u")
    x += 3.0
d.box((31, 0), chain_left - 0.3, Y_PMOS - 0.5, cell_right, VDD_RAIL[1] + 0.24)

# place the coupling capacitors above the rows and the dummy load below the rail
print("placing the capacitors")
Y_CAP = 20.0
CAP = 10.0
caps = [("u_n", "a_p", CAP, CENTRE + 2.6, Y_CAP), ("u_p", "a_n", CAP, CENTRE - 5.4 - CAP, Y_CAP),
        ("dummy", "vss", 2.6, chain_right - 6.0, VSS_RAIL[0] - 4.4)]
for top_net, bottom_net, size, xc, yc in caps:
    place("cmim", xc, yc, w=f"{size}u", l=f"{size}u")
    xt, yt = xc + size + 2.0, yc + size / 2
    half = min(0.9, size / 2 - 0.48)
    d.box((126, 0), xc + size - 0.8, yt - half, xt, yt + half)
    d.via(xt, yt, "Metal4", "TopMetal1")
    attach(top_net, xt, yt, yt, layer="Metal4")
    if bottom_net == "vss":
        xb5 = xc + size / 2
        d.box("Metal5", xb5 - 0.5, yc + size, xb5 + 0.5, VSS_RAIL[1] - 0.2)
        d.via(xb5, (VSS_RAIL[0] + VSS_RAIL[1]) / 2, "Metal1", "Metal5", columns=2, rows=2)
    else:
        xb5, yb5 = xc + size / 2, yc - 1.3
        d.box("Metal5", xb5 - 0.5, yc - 1.8, xb5 + 0.5, yc - 0.3)
        d.via(xb5, yb5, "Metal4", "Metal5")
        attach(bottom_net, xb5, yb5, yb5, layer="Metal4")

# run every track and label the ports
print("routing the tracks")
route("a_p", 16.4)
route("u_n", 16.9)
route("u_p", 17.4)
route("a_n", 17.9)

# stretch u_p over the span of u_n
# The u_n track reaches the right-hand capacitor and is 18 um longer. Unequal wiring on u_p and u_n put
# 1.2 ps of skew between the phases in the extraction, so u_p is carried as far.
u_span = [p[0] for p in tracks["u_n"]]
d.box("Metal3", min(u_span) - 0.15, 17.3, max(u_span) + 0.15, 17.5)
for index, net in enumerate(("b_p", "b_n", "c_p", "c_n", "clk_p", "clk_n", "fb", "dummy", "mon_p", "mon_n")):
    route(net, 2.0 + 0.5 * index, label="right" if net in ("clk_p", "clk_n", "fb", "mon_p", "mon_n") else None)
route("ib", Y_NMOS - 0.33, label="left")
route("i_p", Y_NMOS - 0.33, label="left")
route("i_n", Y_NMOS + 0.5, label="left")
d.label("vss", "Metal1", cell_left, VSS_RAIL[0], cell_left + 1.0, VSS_RAIL[1])
d.label("vdd", "Metal1", section_left - 0.5, VDD_RAIL[0], section_left + 0.5, VDD_RAIL[1])

d.write(OUT)
print("wrote", OUT)
