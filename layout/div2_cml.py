# CML divide-by-two layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402

TOP_METAL = (126, 0)
OUT = os.path.join("build", "layout", "div2_cml.gds")

# Stack positions (um)
TAIL_Y, TAIL_H = 0.0, 4.0
CLOCK_Y, HOLD_Y, TRACK_Y = 6.0, 9.6, 15.0
PAIR_H = {"clock": 2.0, "hold": 3.0, "track": 2.0}
LOAD_Y = 18.4
MASTER_X, SLAVE_X, MIDDLE_X = 8.95, 29.23, 19.09
PITCH_THIN, PITCH_TAIL = 0.56, 0.88
PAIR_W = 8 * PITCH_THIN + 0.3
TAP_Y = -4.0

# Column offsets from a latch's centre line
# Keep a side or tail column between an output column and a gate column, because coupling between the
# in-phase and quadrature nets cost the divider more speed than any other parasitic.
COLUMN = {"own_n": -2.05, "side_a": -1.3, "gate_left": -0.65, "tail": 0.0, "gate_right": 0.65, "side_b": 1.3,
          "own_p": 2.05}
SIDE = {"master": 1, "slave": -1}
CENTRE = {"master": MASTER_X, "slave": SLAVE_X}

# Cross-over lines on Metal4 over the loads
# The order gives each in-phase line exactly one quadrature neighbour, and each pair of lines sits
# symmetrically about the supply bar, so both phases of each output see equal loads.
SUPPLY_Y = LOAD_Y + 3.68
CROSS_Y = {"i_n": SUPPLY_Y - 2.7, "q_p": SUPPLY_Y - 1.08, "q_n": SUPPLY_Y + 1.08, "i_p": SUPPLY_Y + 2.7}

# Clock lines on Metal4 over the gaps around the clock rows
# Every femtofarad on a clock line shows up, through the coupler, on the tank, so the lines run on the
# highest free metal. The taps on each bar dodge the Metal3 columns that cross that gap.
CK_P_Y = CLOCK_Y - 0.32
CK_N_Y = CLOCK_Y + PAIR_H["clock"] + 0.32
CK_TAPS = {CK_P_Y: (-1.0, 1.0), CK_N_Y: (-0.5, 0.5)}

draw = Drawing("div2_cml")
column_points = {}


def stack(x, y, bottom, top):
    """Place a via stack and pad its inner metals up to their minimum area."""
    draw.via(x, y, bottom, top)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in order[order.index(bottom) + 1:order.index(top)]:
        draw.box(metal, x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def touch(latch, column, y):
    """Record a point that the latch's Metal3 column must reach."""
    column_points.setdefault((latch, column), []).append(y)


def strip_x(x0, k, pitch=PITCH_THIN):
    return x0 + 0.15 + k * pitch


def gate_x(x0, k, length, pitch=PITCH_THIN):
    return x0 + 0.34 + k * pitch, x0 + 0.34 + k * pitch + length


def column_x(latch, column):
    return CENTRE[latch] + SIDE[latch] * COLUMN[column]


def pair_row(latch, y0, row, outer_drain, inner_drain, source, outer_gate, inner_gate):
    """Draw one interdigitated pair (outer, inner, inner, outer) of eight 0.18 um fingers.

    Drains are strips 1 and 7 (outer device) and 3 and 5 (inner device), sources the even strips.
    Each argument names the column the net goes to, or a clock line as ("line", y).
    """
    height = PAIR_H[row]
    centre = CENTRE[latch]
    x0 = centre - PAIR_W / 2
    draw.pcell("nmos", x0, y0, w=f"{8 * height:.3g}u", l="0.18u", ng="8")

    # Strap sources and drains on Metal2
    buses = {"inner": (y0 + 0.35, (3, 5), inner_drain), "source": (y0 + height / 2, (0, 2, 4, 6, 8), source),
             "outer": (y0 + height - 0.35, (1, 7), outer_drain)}
    for bus_y, strips, column in buses.values():
        draw.box("Metal2", x0, bus_y - 0.12, x0 + PAIR_W, bus_y + 0.12)
        for k in strips:
            draw.via(strip_x(x0, k), bus_y, "Metal1", "Metal2")
        draw.via(column_x(latch, column), bus_y, "Metal2", "Metal3")
        touch(latch, column, bus_y)

    # Join the outer gates below the row
    for first in (0, 6):
        left = gate_x(x0, first, 0.18)[0]
        right = gate_x(x0, first + 1, 0.18)[1]
        draw.box("GatPoly", left, y0 - 0.50, right, y0 - 0.14)
        contact = strip_x(x0, first + 1)
        draw.box("Cont", contact - 0.08, y0 - 0.40, contact + 0.08, y0 - 0.24)
    draw.box("Metal1", centre - 2.2, y0 - 0.45, centre + 2.2, y0 - 0.19)

    # Join the inner gates above the row
    draw.box("GatPoly", gate_x(x0, 2, 0.18)[0], y0 + height + 0.14, gate_x(x0, 5, 0.18)[1], y0 + height + 0.50)
    for k in (3, 4, 5):
        contact = strip_x(x0, k)
        draw.box("Cont", contact - 0.08, y0 + height + 0.24, contact + 0.08, y0 + height + 0.40)
    draw.box("Metal1", centre - 2.2, y0 + height + 0.19, centre + 2.2, y0 + height + 0.45)

    # Take each gate bar to its column or clock line
    for bar_y, target in ((y0 - 0.32, outer_gate), (y0 + height + 0.32, inner_gate)):
        if isinstance(target, tuple):
            for dx in CK_TAPS[target[1]]:
                stack(centre + dx, bar_y, "Metal1", "Metal4")
        else:
            stack(column_x(latch, target), bar_y, "Metal1", "Metal3")
            touch(latch, target, bar_y)


def tail_row(latch):
    """Draw a 20-finger tail whose sources drop to the substrate tap below."""
    centre = CENTRE[latch]
    x0 = centre - (20 * PITCH_TAIL + 0.3) / 2
    draw.pcell("nmos", x0, TAIL_Y, w="80u", l="0.5u", ng="20")

    # Drop the sources to the tap
    for k in range(0, 21, 2):
        draw.box("Metal1", strip_x(x0, k, PITCH_TAIL) - 0.08, TAP_Y + 0.5, strip_x(x0, k, PITCH_TAIL) + 0.08, TAIL_Y)

    # Strap the drains on Metal2 to the tail column
    bus_y = TAIL_Y + TAIL_H / 2
    draw.box("Metal2", x0, bus_y - 0.12, x0 + 20 * PITCH_TAIL + 0.3, bus_y + 0.12)
    for k in range(1, 21, 2):
        draw.via(strip_x(x0, k, PITCH_TAIL), bus_y, "Metal1", "Metal2")
    draw.via(centre, bus_y, "Metal2", "Metal3")
    touch(latch, "tail", bus_y)

    # Contact every gate on the shared bar
    for k in range(20):
        gate_centre = sum(gate_x(x0, k, 0.5, PITCH_TAIL)) / 2
        draw.box("Cont", gate_centre - 0.08, TAIL_Y + TAIL_H + 0.26, gate_centre + 0.08, TAIL_Y + TAIL_H + 0.42)


def latch(name, track_outer_gate, track_inner_gate, clock_outer_drain, clock_inner_drain):
    """Draw one latch: loads, track, hold and clock pairs, tail and side taps."""
    centre = CENTRE[name]
    pair_row(name, TRACK_Y, "track", "own_n", "own_p", "side_a", track_outer_gate, track_inner_gate)
    pair_row(name, HOLD_Y, "hold", "own_p", "own_n", "side_b", "own_n", "own_p")
    pair_row(name, CLOCK_Y, "clock", clock_outer_drain, clock_inner_drain, "tail", ("line", CK_P_Y),
             ("line", CK_N_Y))
    tail_row(name)

    # Place the loads over their output columns
    for column in ("own_n", "own_p"):
        x = column_x(name, column)
        draw.pcell("rppd", x - 0.5, LOAD_Y, w="1u", l="3.4u", b="0")
        stack(x, LOAD_Y - 0.28, "Metal1", "Metal3")
        touch(name, column, LOAD_Y - 0.28)

    # Tie the substrate beside the pairs
    for side in (-1, 1):
        x = centre + side * 3.38
        draw.pcell("ptap1", x - 0.39, CLOCK_Y - 0.5, w="0.78u", l=f"{TRACK_Y + 2.5 - CLOCK_Y + 0.5:.3g}u")
        stack(x, HOLD_Y + 1.5, "Metal1", "Metal3")
        stack(x, TAP_Y + 0.39, "Metal1", "Metal3")
        draw.box("Metal3", x - 0.12, TAP_Y + 0.39, x + 0.12, HOLD_Y + 1.5)


# Draw both latches as mirror images about the middle line
latch("master", "gate_right", "gate_left", "side_a", "side_b")
latch("slave", "gate_left", "gate_right", "side_b", "side_a")

# Join every tail gate and the diode on one poly and Metal1 bar
draw.box("GatPoly", MASTER_X - 8.95 + 0.34, TAIL_Y + TAIL_H + 0.14, SLAVE_X + 8.95 - 0.34, TAIL_Y + TAIL_H + 0.50)
draw.box("Metal1", MASTER_X - 8.95 + 0.3, TAIL_Y + TAIL_H + 0.21, SLAVE_X + 8.95 - 0.3, TAIL_Y + TAIL_H + 0.47)

# Place the diode between the tails, its top level with theirs
diode_x = MIDDLE_X - 0.59
draw.pcell("nmos", diode_x, TAIL_Y + TAIL_H - 6.6, w="6.6u", l="0.5u", ng="1")
draw.box("Cont", MIDDLE_X - 0.08, TAIL_Y + TAIL_H + 0.26, MIDDLE_X + 0.08, TAIL_Y + TAIL_H + 0.42)
draw.box("Metal1", diode_x + 0.95, TAIL_Y + TAIL_H - 0.1, diode_x + 1.11, TAIL_Y + TAIL_H + 0.3)
draw.box("Metal1", diode_x + 0.07, TAP_Y + 0.5, diode_x + 0.23, TAIL_Y + TAIL_H - 6.5)

# Tie the substrate under the tails
draw.pcell("ptap1", MASTER_X - 8.95, TAP_Y, w=f"{SLAVE_X - MASTER_X + 17.9:.4g}u", l="0.78u")

# Draw the bias resistor from vbn up to ib
draw.pcell("rppd", MIDDLE_X - 0.25, 5.6, w="0.5u", l="13u", b="0")
draw.box("Metal1", MIDDLE_X - 0.19, TAIL_Y + TAIL_H + 0.3, MIDDLE_X + 0.19, 5.3)
stack(MIDDLE_X, 5.6 + 13.28, "Metal1", "Metal3")

# Draw the rebias resistors under the tap, mirror images of each other
# The ck_n line comes down from the higher gap, so its resistor takes the upper row to keep both clock
# nets equally long.
IB_Y = -10.0
rebias_p_y, rebias_n_y = -8.25, -6.25
draw.pcell("rppd", 34.28, rebias_p_y, rotation=90, w="0.5u", l="40u", b="0")
draw.pcell("rppd", 43.90, rebias_n_y, rotation=90, w="0.5u", l="40u", b="0")
ck_p_x, ck_n_x = 34.28 - 40.28, 43.90 + 0.28
ib_p_x, ib_n_x = 34.28 + 0.28, 43.90 - 40.28
for x, y in ((ib_p_x, rebias_p_y + 0.25), (ib_n_x, rebias_n_y + 0.25)):
    draw.via(x, y, "Metal1", "Metal2")
for x, y in ((ck_p_x, rebias_p_y + 0.25), (ck_n_x, rebias_n_y + 0.25)):
    stack(x, y, "Metal1", "Metal4")

# Collect ib on Metal2 and bring the bias resistor down to it
draw.box("Metal2", ib_n_x - 0.12, IB_Y - 0.12, ib_p_x + 0.12, IB_Y + 0.12)
draw.box("Metal2", ib_p_x - 0.12, IB_Y, ib_p_x + 0.12, rebias_p_y + 0.25)
draw.box("Metal2", ib_n_x - 0.12, IB_Y, ib_n_x + 0.12, rebias_n_y + 0.25)
draw.via(MIDDLE_X, IB_Y, "Metal2", "Metal3")
draw.box("Metal3", MIDDLE_X - 0.12, IB_Y, MIDDLE_X + 0.12, 5.6 + 13.28)

# Run the clock lines from each coupler over both latches
pair_left = MASTER_X - 2.2
pair_right = SLAVE_X + 2.2
draw.box("Metal4", ck_p_x - 0.12, CK_P_Y - 0.12, pair_right, CK_P_Y + 0.12)
draw.box("Metal4", ck_p_x - 0.12, rebias_p_y + 0.25, ck_p_x + 0.12, CK_P_Y)
draw.box("Metal4", pair_left, CK_N_Y - 0.12, ck_n_x + 0.12, CK_N_Y + 0.12)
draw.box("Metal4", ck_n_x - 0.12, rebias_n_y + 0.25, ck_n_x + 0.12, CK_N_Y)

# Place the couplers, bottom plates tabbed down to the clock lines
for ck_x, outer in ((ck_p_x, -1), (ck_n_x, 1)):
    draw.pcell("cmim", ck_x - 4.5, 7.0, w="9u", l="9u")
    draw.box("Metal5", ck_x - 0.5, CK_P_Y - 0.3, ck_x + 0.5, 6.6)
    draw.via(ck_x, CK_P_Y, "Metal4", "Metal5")

    # Bring the top plate out to a Metal5 landing for the tank
    land_x = ck_x + outer * 8.3
    draw.box(TOP_METAL, min(land_x, ck_x + outer * 4.0), 10.7, max(land_x, ck_x + outer * 4.0), 12.7)
    draw.via(land_x, 11.7, "Metal5", "TopMetal1")
    draw.label("in_p" if outer < 0 else "in_n", "Metal5", land_x - 0.31, 11.39, land_x + 0.31, 12.01)

# Draw every latch column on Metal3 from its lowest to its highest point
cross = {("master", "own_n"): "q_n", ("master", "own_p"): "q_p", ("slave", "own_n"): "i_n",
         ("slave", "own_p"): "i_p", ("master", "gate_right"): "i_n", ("master", "gate_left"): "i_p",
         ("slave", "gate_left"): "q_p", ("slave", "gate_right"): "q_n"}
for (name, column), points in column_points.items():
    x = column_x(name, column)
    net = cross.get((name, column))
    if net:
        points = points + [CROSS_Y[net]]
        draw.via(x, CROSS_Y[net], "Metal3", "Metal4")
    draw.box("Metal3", x - 0.12, min(points) - 0.1, x + 0.12, max(points) + 0.1)

# Join the outputs to the other latch on Metal4 and label them
ends = {}
for (name, column), net in cross.items():
    ends.setdefault(net, []).append(column_x(name, column))
for net, xs in ends.items():
    y = CROSS_Y[net]
    draw.box("Metal4", min(xs) - 0.145, y - 0.12, max(xs) + 0.145, y + 0.12)
    draw.label(net, "Metal4", MIDDLE_X - 0.5, y - 0.12, MIDDLE_X + 0.5, y + 0.12)

# Join the loads on the supply bar and label the supply, ground and bias ports
draw.box("Metal1", MASTER_X - 2.38, LOAD_Y + 3.53, SLAVE_X + 2.38, LOAD_Y + 3.83)
draw.label("vdd", "Metal1", MIDDLE_X - 0.5, LOAD_Y + 3.53, MIDDLE_X + 0.5, LOAD_Y + 3.83)
draw.label("vss", "Metal1", MIDDLE_X - 3.5, TAP_Y + 0.2, MIDDLE_X - 2.5, TAP_Y + 0.58)
draw.label("ib", "Metal2", MIDDLE_X - 3.0, IB_Y - 0.12, MIDDLE_X - 2.0, IB_Y + 0.12)

print("writing", draw.write(OUT))
