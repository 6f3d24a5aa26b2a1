import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}
PNP = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tdt_core")


# DRAWING
def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space):
    count_x = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    count_y = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    left = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    bottom = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = grid(left + i * (size + space)), grid(bottom + j * (size + space))
            box(layer, x, y, x + size, y + size)


def label(text, x, y, layer="met2"):
    top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# WIRES
WIRE = 0.26
verticals = []


def vwire(x, y1, y2, net=None, width=WIRE):
    box("met1", x - width / 2, y1, x + width / 2, y2)
    verticals.append((x, min(y1, y2), max(y1, y2), net))


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.185, y - 0.145, x + 0.185, y + 0.145)
    box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap(x, y):
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


# DEVICES
SD = 0.36          # width of a source or drain region


def strap(x, y1, y2):
    count = max(1, int((y2 - y1 - 0.29) // 0.34) + 1)
    span = count * 0.34 - 0.17
    base = (y1 + y2 - span) / 2
    for i in range(count):
        box("licon", x - 0.085, base + i * 0.34, x + 0.085, base + i * 0.34 + 0.17)
    box("li", x - 0.085, base - 0.08, x + 0.085, base + span + 0.08)
    cuts("mcon", x - 0.085, base, x + 0.085, base + span, 0.17, 0.19)
    box("met1", x - WIRE / 2, base - 0.06, x + WIRE / 2, base + span + 0.06)


def fet(x0, y0, w, l, fingers, kind, bare=()):
    sds, gates, x = [], [], x0
    for _ in range(fingers):
        sds.append(x + SD / 2)
        gates.append((x + SD, x + SD + l))
        x += SD + l
    sds.append(x + SD / 2)
    x1 = x + SD
    box("diff", x0, y0, x1, y0 + w)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if kind == "lvt":
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)
    for i, xs in enumerate(sds):
        if i not in bare:
            strap(xs, y0, y0 + w)
    for g in gates:
        box("poly", g[0], y0 - 0.13, g[1], y0 + w + 0.13)
    return {"sd": sds, "gates": gates, "x0": x0, "x1": x1, "y0": y0, "y1": y0 + w, "mid": y0 + w / 2}


def gate_bar(device, side, gates, offset=0.2):
    """Poly bar over the listed gates on one side, with licons and li; returns its centre y."""
    if side > 0:
        low, high = device["y1"] + offset, device["y1"] + offset + 0.37
        edge = device["y1"]
    else:
        low, high = device["y0"] - offset - 0.37, device["y0"] - offset
        edge = device["y0"]
    for g in gates:
        box("poly", g[0], edge, g[1], (low + high) / 2)
    box("poly", gates[0][0], low, gates[-1][1], high)
    centre = (low + high) / 2
    first = last = None
    for g in gates:
        count = max(1, int((g[1] - g[0] - 0.1 - 0.17) // 0.34) + 1)
        left = (g[0] + g[1] - count * 0.34 + 0.17) / 2
        for i in range(count):
            box("licon", left + i * 0.34, centre - 0.085, left + i * 0.34 + 0.17, centre + 0.085)
        first = left if first is None else first
        last = left + count * 0.34 - 0.17
    # npc encloses every poly licon by 0.1 (licon.15), past the bar's ends where the licons come closer
    box("npc", min(gates[0][0], first - 0.1), low - 0.05, max(gates[-1][1], last + 0.1), high + 0.05)
    box("li", first - 0.08, centre - 0.085, last + 0.08, centre + 0.085)
    return centre


def centre(gate):
    return (gate[0] + gate[1]) / 2


def tap_strip(x1, y1, x2, y2, kind, metal=True):
    box("tap", x1, y1, x2, y2)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    box("li", x1, y1, x2, y2)
    if metal:
        cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)
        box("met1", x1, y1, x2, y2)


def ring(x1, y1, x2, y2, kind, width=0.41):
    """Guard ring of tap and li; metal crosses it freely."""
    tap_strip(x1, y1, x2, y1 + width, kind, False)
    tap_strip(x1, y2 - width, x2, y2, kind, False)
    for left in (x1, x2 - width):
        box("tap", left, y1, left + width, y2)
        box("nsdm" if kind == "n" else "psdm", left - 0.125, y1 - 0.125, left + width + 0.125, y2 + 0.125)
        cuts("licon", left + 0.12, y1 + width + 0.2, left + width - 0.12, y2 - width - 0.2, 0.17, 0.17)
        box("li", left, y1, left + width, y2)


def hrpoly(x, y, w, l, horizontal=False):
    """res_high_po of body l from (x, y) along its axis, centred across; returns the two head centres."""
    def part(layer, a1, b1, a2, b2):
        if horizontal:
            box(layer, y + b1, x + a1, y + b2, x + a2)
        else:
            box(layer, x + a1, y + b1, x + a2, y + b2)

    part("poly", -w / 2, -2.08, w / 2, l + 2.08)
    part("polyres", -w / 2, 0, w / 2, l)
    part("npc", -w / 2 - 0.095, -2.175, w / 2 + 0.095, l + 2.175)
    slots = [-0.355, 0.355] if w > 1.0 else [0.0]
    heads = []
    for start, end in ((-2.0, 0.0), (l, l + 2.0)):
        for slot in slots:
            part("licon", slot - 0.095, start, slot + 0.095, end)
    for start, end in ((-2.08, 0.08), (l - 0.08, l + 2.08)):
        part("li", -w / 2, start, w / 2, end)
        part("met1", -w / 2 + 0.05, start + 0.025, w / 2 - 0.05, end - 0.03)
        if horizontal:
            cuts("mcon", y + start + 0.03, x - w / 2 + 0.03, y + end - 0.03, x + w / 2 - 0.03, 0.17, 0.19)
            heads.append((y + (start + end) / 2, x))
        else:
            cuts("mcon", x - w / 2 + 0.03, y + start + 0.03, x + w / 2 - 0.03, y + end - 0.03, 0.17, 0.19)
            heads.append((x, y + (start + end) / 2))
    return heads


def mim(x, y, w, l):
    """cap_mim_m3_1 with its met3 bottom plate reaching 1.4 below the capm."""
    box("capm", x, y, x + w, y + l)
    box("met3", x - 0.2, y - 1.4, x + w + 0.2, y + l + 0.2)
    box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)


# CHANNEL
# Every net that leaves its device runs on a met2 track here; met1 verticals from the devices
# above and below (met3 from the passives) land on their track.
TRACKS = ["supply", "iro1", "iro8", "iota", "pgate", "pcas", "va", "vb", "tail", "nbias", "amp_out", "en", "enb",
          "amp_enb", "sense", "stage1", "diode", "start_gate", "kick", "vdd_start", "comp"]
PITCH = 0.6
CHANNEL = PITCH * (len(TRACKS) + 1)
track_y = {net: CHANNEL - PITCH * (i + 1) for i, net in enumerate(TRACKS)}
span = {}


def reach(net, x):
    low, high = span.get(net, (x, x))
    span[net] = (min(low, x), max(high, x))


def drop(net, x, y):
    """met1 from y to the net's track."""
    vwire(x, y, track_y[net], net)
    via1(x, track_y[net])
    reach(net, x)


def drop3(net, x, y):
    """met3 from y to the net's track."""
    box("met3", x - 0.2, min(y, track_y[net]) - 0.2, x + 0.2, max(y, track_y[net]) + 0.2)
    via2(x, track_y[net])
    reach(net, x)


# MIRROR ROW
# Sixteen pairs of w=1.5 l=4 fingers with shared sources, in common centroid about the middle of
# the row; the bias pairs n and t sit at the centre. Each output pair has its cascode island below it.
ORDER = ["p8", "p1", "a", "b", "o", "p1", "p8", "n", "t", "p8", "p1", "o", "b", "a", "p1", "p8"]
OUTPUT = {"a": "va", "b": "vb", "p1": "iro1", "p8": "iro8", "o": "iota", "n": "nbias", "t": "tail"}
X0 = 3.0
Y_CAS = CHANNEL + 2.6
Y_MIR = Y_CAS + 3.0 + 1.64
Y_BUS = Y_MIR + 1.5 + 1.2

mirror = fet(X0, Y_MIR, 1.5, 4, 34, "p")
sd = mirror["sd"]
pgate_bar = gate_bar(mirror, -1, mirror["gates"][1:33])
for i in [0, 34] + list(range(1, 34, 2)):
    vwire(sd[i], Y_MIR + 0.2, Y_BUS + 0.2, "vdd")
for g in (mirror["gates"][0], mirror["gates"][33]):
    y = gate_bar(mirror, +1, [g])
    tap(centre(g), y)
    vwire(centre(g), y, Y_BUS + 0.2, "vdd")

islands = []
for k, role in enumerate(ORDER):
    xc = sd[2 * k + 2]
    if role in ("n", "t"):
        drop(OUTPUT[role], xc, Y_MIR + 0.75)
        continue
    island = fet(xc - 1.54, Y_CAS, 3.0, 1, 2, "p")
    islands.append(island)
    pcas_bar = gate_bar(island, +1, island["gates"])
    vwire(xc, Y_CAS + 1.5, Y_MIR + 0.75)
    drop(OUTPUT[role], xc - 1.36, Y_CAS + 1.5)
    drop(OUTPUT[role], xc + 1.36, Y_CAS + 1.5)
box("li", islands[0]["gates"][0][0], pcas_bar - 0.085, islands[-1]["gates"][1][1], pcas_bar + 0.085)

x_n, x_t = sd[16], sd[18]
tap(x_n - 2.18, pgate_bar)
drop("pgate", x_n - 2.18, pgate_bar)
tap(x_t + 2.18, pcas_bar)
drop("pcas", x_t + 2.18, pcas_bar)

# dummy cascode islands at the row ends, every terminal on vdd
for xc in (sd[0], sd[34]):
    island = fet(xc - 1.54, Y_CAS, 3.0, 1, 2, "p")
    y = gate_bar(island, +1, island["gates"])
    tap(xc - 0.68, y)
    box("met1", xc - 0.81, y - 0.145, xc, y + 0.145)
    vwire(xc, Y_CAS - 0.45, Y_BUS + 0.2, "vdd")
    for xs in (xc - 1.36, xc + 1.36):
        vwire(xs, Y_CAS - 0.45, Y_CAS + 1.5, "vdd")
    box("met1", xc - 1.49, Y_CAS - 0.45, xc + 1.49, Y_CAS - 0.19)

# OTHER PMOS IN THE VDD WELL
# Sources rise to the vdd bus, drains and gates drop to the channel.
x = mirror["x1"] + 2.0


def pmos(w, l, fingers, bare=()):
    global x
    device = fet(x, Y_MIR + 1.5 - w, w, l, fingers, "p", bare)
    x = device["x1"] + 1.2
    return device


def up(device, *indices):
    for i in indices:
        vwire(device["sd"][i], device["mid"], Y_BUS + 0.2, "vdd")


def down(device, nets):
    for i, net in nets.items():
        drop(net, device["sd"][i], device["mid"])


def gate(device, net, gates=None, side=-1, offset=0.2):
    gates = device["gates"] if gates is None else gates
    y = gate_bar(device, side, gates, offset)
    tap(centre(gates[0]), y)
    drop(net, centre(gates[0]), y)


load = pmos(1, 6, 4)                       # xm7a to xm7d
up(load, 0, 2, 4)
down(load, {1: "amp_out", 3: "amp_out"})
gate(load, "pcas")
diode = pmos(1, 6, 1)                      # xpc
down(diode, {0: "supply", 1: "pcas"})
gate(diode, "pcas")
switch = pmos(2, 0.5, 1)                   # xpcs
up(switch, 0)
down(switch, {1: "supply"})
gate(switch, "enb")
pullup = pmos(1, 0.5, 1)                   # xpu1
up(pullup, 0)
down(pullup, {1: "pgate"})
gate(pullup, "en")
slow = pmos(0.42, 8, 1)                    # xps
up(slow, 0)
down(slow, {1: "sense"})
gate(slow, "pgate")
inverters = pmos(0.42, 1, 2)               # xmi1 of the core and of the op-amp
up(inverters, 1)
down(inverters, {0: "enb", 2: "amp_enb"})
gate(inverters, "en")
hold = pmos(2, 0.5, 2, bare=(1,))          # xmh1 over xmh2
up(hold, 0)
down(hold, {2: "stage1"})
gate(hold, "amp_enb", [hold["gates"][0]])
gate(hold, "sense", [hold["gates"][1]])
x_top = x - 1.2

# well, ties and vdd bus
left, right = X0 - 2.6, x_top + 1.2
box("nwell", left - 0.4, Y_CAS - 1.6, right + 0.4, Y_BUS + 0.9)
tap_strip(left, Y_BUS, right, Y_BUS + 0.41, "n")
box("met1", left, Y_BUS - 0.2, right, Y_BUS + 1.6)
ring(left, Y_CAS - 1.2, right, Y_BUS + 0.41, "n")
label("vdd", X0, Y_BUS + 0.2, "met1")


# BOTTOM BAND
Y_N = -4.0          # top edge of every device diffusion below the channel
Y_VSS = Y_N - 5.2   # vss bus under the nmos row

# pnp array, Q1 in the centre
kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], PNP))
pnp = layout.create_cell(kit.top_cell().name)
pnp.copy_tree(kit.top_cell())
STEP = 7.0
PX, PY = 0.0, Y_N - 3 * STEP + 0.3
for i in range(3):
    for j in range(3):
        x0, y0 = PX + i * STEP, PY + j * STEP
        top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(db.DVector(x0, y0))))
        box("li", x0 + 0.5, y0 + 3.0, x0 + 1.0, y0 + 3.7)          # base to collector, both vss
        box("li", x0 + 5.7, y0 + 3.0, x0 + 6.2, y0 + 3.7)
        box("met2", x0 + 1.825, y0 + 1.825, x0 + 4.875, y0 + 4.875)
        cuts("via1", x0 + 2.0, y0 + 2.0, x0 + 4.7, y0 + 4.7, 0.15, 0.17)
for k in (1, 2):
    box("psdm", PX + k * STEP - 0.3, PY, PX + k * STEP, PY + 3 * STEP - 0.3)
    box("psdm", PX, PY + k * STEP - 0.3, PX + 3 * STEP - 0.3, PY + k * STEP)
for a, b in [(0.13, 0.625), (STEP - 0.925, STEP + 0.625), (2 * STEP - 0.925, 2 * STEP + 0.625), (3 * STEP - 0.925, 3 * STEP - 0.43)]:
    box("met1", PX + a, PY + 0.13, PX + b, PY + 3 * STEP - 0.43)
    box("met1", PX + 0.13, PY + a, PX + 3 * STEP - 0.43, PY + b)
    for k in range(3):
        for low, high in ((a, min(b, a + 0.495)), (max(a, b - 0.495), b)):
            cuts("mcon", PX + low + 0.03, PY + k * STEP + 0.8, PX + high - 0.03, PY + k * STEP + 5.9, 0.17, 0.19)
            cuts("mcon", PX + k * STEP + 0.8, PY + low + 0.03, PX + k * STEP + 5.9, PY + high - 0.03, 0.17, 0.19)
E = 3.35            # emitter centre in the kit cell
for a, b, c, d in [(0, 0, 0, 2), (2, 0, 2, 2), (0, 0, 2, 0), (0, 2, 2, 2)]:
    box("met2", PX + a * STEP + E - 1, PY + b * STEP + E - 1, PX + c * STEP + E + 1, PY + d * STEP + E + 1)
label("ve2", PX + E, PY + E)
q1x, q1y = PX + STEP + E, PY + STEP + E
cuts("via2", q1x - 1.0, q1y - 1.0, q1x + 1.0, q1y + 1.0, 0.2, 0.2)
box("met3", q1x - 1.2, q1y - 1.2, q1x + 1.2, q1y + 1.2)
drop3("va", q1x, q1y)

# R in four segments between two dummies
RW, RL, RSTEP = 1.41, 28.4, 1.89
RX = PX + 3 * STEP + 2.0 + RW / 2
RY = Y_N - 2.08 - RL
heads = [hrpoly(RX + i * RSTEP, RY, RW, RL) for i in range(6)]
box("rpm", RX - RW / 2 - 0.2, RY - 2.28, RX + 5 * RSTEP + RW / 2 + 0.2, RY + RL + 2.28)
box("psdm", RX - RW / 2 - 0.11, RY - 2.19, RX + 5 * RSTEP + RW / 2 + 0.11, RY + RL + 2.19)
for a, b, end in ((1, 2, 0), (2, 3, 1), (3, 4, 0)):
    box("met1", heads[a][end][0], heads[a][end][1] - 0.5, heads[b][end][0], heads[a][end][1] + 0.5)
xb, yb = heads[4][1]
via1(xb, yb)
via2(xb, yb)
drop3("vb", xb, yb)
xe, ye = heads[1][1]
cuts("via1", xe - 0.4, ye - 0.6, xe + 0.4, ye + 0.6, 0.15, 0.17)
box("met2", PX + 2 * STEP + 1.825, PY + 2 * STEP + 4.775, xe + 0.6, ye + 0.7)
for k, side in ((0, -1), (5, 1)):
    xr = heads[k][0][0]
    for head in heads[k]:
        box("met1", xr, head[1] - 0.3, xr + side * 1.3, head[1] + 0.3)
    box("met1", xr + side * 1.0, heads[k][0][1] - 0.3, xr + side * 1.4, heads[k][1][1] + 0.3)
R_RIGHT = RX + 5 * RSTEP + RW / 2 + 1.6

# lvt pair in its own well tied to tail, A B B A B A A B between two dummies
x = R_RIGHT + 2.5
PAIR = "abbabaab"
pair = fet(x, Y_N - 5, 5, 1, 18, "lvt")
a_gates = [pair["gates"][1 + 2 * j + f] for j in range(8) for f in (0, 1) if PAIR[j] == "a"]
b_gates = [pair["gates"][1 + 2 * j + f] for j in range(8) for f in (0, 1) if PAIR[j] == "b"]
Y_TAIL = Y_N - 5 - 1.5
for j in range(8):
    drop("diode" if PAIR[j] == "a" else "stage1", pair["sd"][2 + 2 * j], pair["mid"])
for i in [0, 18] + list(range(1, 18, 2)):
    vwire(pair["sd"][i], Y_TAIL - 0.2, pair["mid"], "tail")
y = gate_bar(pair, +1, a_gates, 0.4)
tap(centre(a_gates[0]), y)
drop("va", centre(a_gates[0]), y)
y = gate_bar(pair, -1, b_gates, 0.4)
tap(centre(b_gates[0]), y)
drop("vb", centre(b_gates[0]), y)
for g in (pair["gates"][0], pair["gates"][17]):
    y = gate_bar(pair, -1, [g], 0.4)
    tap(centre(g), y)
    vwire(centre(g), Y_TAIL - 0.2, y, "tail")
ring(x - 1.2, Y_TAIL - 0.41, pair["x1"] + 1.91, Y_N + 1.41, "n")
box("met1", x - 1.2, Y_TAIL - 0.41, pair["x1"] + 1.91, Y_TAIL)
cuts("mcon", x - 0.7, Y_TAIL - 0.35, pair["x1"] + 1.4, Y_TAIL - 0.06, 0.17, 0.19)
drop("tail", pair["x1"] + 0.9, Y_TAIL - 0.2)
box("nwell", x - 1.6, Y_TAIL - 0.8, pair["x1"] + 2.3, Y_N + 1.8)
label("xamp.tail", pair["x1"] + 0.9, track_y["tail"])
x = pair["x1"] + 5.0

# start-up inverter pmos in its own well on vdd_start
sensor = fet(x, Y_N - 0.42, 0.42, 1, 1, "p")
drop("start_gate", sensor["sd"][1], sensor["mid"])
gate(sensor, "sense", side=+1)
vwire(sensor["sd"][0], Y_N - 1.5, sensor["mid"], "vdd_start")
ring(x - 1.0, Y_N - 1.71, sensor["x1"] + 1.41, Y_N + 1.41, "n")
box("met1", x - 1.0, Y_N - 1.71, sensor["x1"] + 1.41, Y_N - 1.3)
cuts("mcon", x - 0.5, Y_N - 1.65, sensor["x1"] + 0.9, Y_N - 1.36, 0.17, 0.19)
drop("vdd_start", sensor["x1"] + 0.7, Y_N - 1.5)
box("nwell", x - 1.4, Y_N - 2.1, sensor["x1"] + 1.8, Y_N + 1.8)
x = sensor["x1"] + 3.6

# NMOS row, sources down to the vss bus
NMOS_LEFT = x - 0.6


def nmos(w, l, fingers):
    global x
    device = fet(x, Y_N - w, w, l, fingers, "n")
    x = device["x1"] + 1.2
    return device


def vss(device, *indices):
    for i in indices:
        vwire(device["sd"][i], Y_VSS, device["mid"], "vss")


inverters = nmos(0.42, 1, 2)               # xmi2 of the core and of the op-amp
down(inverters, {0: "enb", 2: "amp_enb"})
vss(inverters, 1)
gate(inverters, "en", side=+1)
clamps = nmos(0.42, 1, 2)                  # xns, xnd2
down(clamps, {0: "sense", 2: "pcas"})
vss(clamps, 1)
gate(clamps, "enb", side=+1)
clamp = nmos(0.42, 1, 1)                   # xnd1
down(clamp, {1: "nbias"})
vss(clamp, 0)
gate(clamp, "enb", side=+1)
bias = nmos(2, 2, 2)                       # xnb, xnc
down(bias, {0: "nbias", 2: "pcas"})
vss(bias, 1)
gate(bias, "nbias", side=+1)
loads = nmos(4, 2, 2)                      # xm3, xm4
down(loads, {0: "diode", 2: "stage1"})
vss(loads, 1)
gate(loads, "diode", side=+1)
second = nmos(4, 2, 8)                     # xm6
down(second, {i: "amp_out" for i in (1, 3, 5, 7)})
vss(second, 0, 2, 4, 6, 8)
gate(second, "stage1", side=+1)
off = nmos(0.42, 1, 1)                     # xmoff
down(off, {1: "stage1"})
vss(off, 0)
gate(off, "amp_enb", side=+1)
sense_n = nmos(0.42, 1, 1)                 # xms2
down(sense_n, {1: "start_gate"})
vss(sense_n, 0)
gate(sense_n, "sense", side=+1)
enable = nmos(1, 0.5, 1)                   # xmk2
vss(enable, 0)
gate(enable, "en", side=+1)
kicker = nmos(0.42, 4, 1)                  # xmk1
down(kicker, {1: "kick"})
gate(kicker, "start_gate", side=+1)
vwire(enable["sd"][1], Y_N - 1.6, enable["mid"], "stack")
vwire(kicker["sd"][0], Y_N - 1.6, kicker["mid"], "stack")
box("met1", enable["sd"][1] - 0.13, Y_N - 1.6, kicker["sd"][0] + 0.13, Y_N - 1.34)
NMOS_RIGHT = x - 0.6
tap_strip(NMOS_LEFT, Y_VSS - 0.2, NMOS_RIGHT, Y_VSS + 0.21, "p")
box("met1", NMOS_LEFT, Y_VSS - 0.4, NMOS_RIGHT, Y_VSS + 0.21)

# compensation: Rz across, Cc and the start-up cap under the nmos row
RZ_Y = Y_VSS - 2.0
RZ_X = NMOS_LEFT + 3.0
rz = hrpoly(RZ_Y, RZ_X, 0.69, 40, horizontal=True)
box("rpm", RZ_X - 2.28, RZ_Y - 0.64, RZ_X + 42.28, RZ_Y + 0.64)
box("psdm", RZ_X - 2.19, RZ_Y - 0.455, RZ_X + 42.19, RZ_Y + 0.455)
for (xr, yr), net in zip(rz, ("stage1", "comp")):
    via1(xr, yr)
    via2(xr, yr)
    drop3(net, xr, yr)

CC_X, CC_Y = NMOS_RIGHT + 3.0, Y_N - 26.0
mim(CC_X, CC_Y, 25, 25)
drop3("amp_out", CC_X, CC_Y + 25.0)
box("met4", CC_X + 24.0, CC_Y + 20.5, CC_X + 27.5, CC_Y + 21.5)
box("met4", CC_X + 26.8, CC_Y + 20.0, CC_X + 29.0, CC_Y + 22.0)
cuts("via3", CC_X + 27.1, CC_Y + 20.3, CC_X + 28.7, CC_Y + 21.7, 0.2, 0.2)
box("met3", CC_X + 26.9, CC_Y + 20.1, CC_X + 28.9, CC_Y + 21.9)
drop3("comp", CC_X + 27.9, CC_Y + 21.0)

CS_X, CS_Y = CC_X + 32.0, Y_N - 7.0
mim(CS_X, CS_Y, 5, 5)
box("met4", CS_X + 2.0, CS_Y + 4.5, CS_X + 3.0, CS_Y + 7.6)
box("met3", CS_X + 1.9, CS_Y + 6.6, CS_X + 3.1, CS_Y + 7.6)
cuts("via3", CS_X + 2.1, CS_Y + 6.7, CS_X + 2.9, CS_Y + 7.4, 0.2, 0.2)
drop3("sense", CS_X + 2.5, CS_Y + 7.1)
cuts("via2", CS_X + 0.2, CS_Y - 1.2, CS_X + 4.8, CS_Y - 0.6, 0.2, 0.2)
box("met2", CS_X, CS_Y - 1.3, CS_X + 5, CS_Y - 0.5)
X_RIGHT = CS_X + 7.0

# outer guard ring on vss
Y_LOW = min(RY - 3.5, CC_Y - 3.0, RZ_Y - 2.0)
ring(-2.0, Y_LOW, X_RIGHT, -1.2, "p")
box("met1", -2.0, Y_LOW, X_RIGHT, Y_LOW + 0.41)
cuts("mcon", -1.9, Y_LOW + 0.1, X_RIGHT - 0.1, Y_LOW + 0.31, 0.17, 0.19)
box("met1", -2.0, Y_LOW, -1.59, -1.2)
cuts("mcon", -1.9, Y_LOW + 0.5, -1.7, -1.3, 0.17, 0.19)
box("met1", -2.0, Y_VSS - 0.4, 0.4, Y_VSS + 0.21)
vwire(NMOS_LEFT + 0.3, Y_LOW, Y_VSS, "vss")
box("met1", CS_X - 0.6, Y_LOW, CS_X + 0.0, CS_Y - 0.5)
cuts("via1", CS_X - 0.5, CS_Y - 1.2, CS_X - 0.1, CS_Y - 0.6, 0.15, 0.17)
box("met2", CS_X - 0.6, CS_Y - 1.3, CS_X + 0.2, CS_Y - 0.5)
for k, side in ((0, -1), (5, 1)):
    xr = heads[k][0][0] + side * 1.2
    box("met1", xr - 0.2, Y_LOW, xr + 0.2, heads[k][0][1])
label("vss", -1.8, Y_LOW + 0.2, "met1")


# TRACKS AND PORTS
for net, (low, high) in span.items():
    box("met2", low - 0.3, track_y[net] - WIRE / 2, high + 0.3, track_y[net] + WIRE / 2)
for net in ("vdd_start", "en", "amp_out", "pgate", "kick", "iro1", "iro8", "iota", "vb", "sense"):
    label(net, span[net][0], track_y[net])

# Two verticals of different nets must never meet.
for i, (xa, ya1, ya2, na) in enumerate(verticals):
    for xb_, yb1, yb2, nb in verticals[i + 1:]:
        if na and nb and na != nb and abs(xa - xb_) < WIRE + 0.14 and ya1 < yb2 + 0.14 and yb1 < ya2 + 0.14:
            sys.exit(f"{na} at x={xa:.2f} meets {nb} at x={xb_:.2f}")

box("boundary", -2.0, Y_LOW, max(X_RIGHT, right + 0.4), Y_BUS + 1.6)
os.makedirs(os.path.dirname(sys.argv[1]), exist_ok=True)
layout.write(sys.argv[1])
