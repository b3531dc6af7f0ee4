import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bank  # noqa: E402
from geometry import Frame, PCells  # noqa: E402

# SIZES
# The schematic's sizes (blocks/qvco_core.sp, blocks/trim_bank.sp). Split devices are drawn as parallel
# parts whose widths add up to the schematic's.
NPN_PARTS = 4                                             # npn13G2 Nx=4 as four kit cells
COUPLING = dict(w="37.5u", l="0.13u", ng="13")            # two parts of w=75u ng=25
TAIL = dict(w="112u", l="0.5u", ng="22")
REFERENCE = dict(w="5u", l="0.5u", ng="1")
VARACTOR = dict(w="240u", l="0.25u", ng="60")             # two parts of w=480u ng=120
ISOLBOX = dict(w="40u", l="30u", cont_ring="O")
INVERTER_N = dict(w="0.6u", l="0.45u", ng="1")
INVERTER_P = dict(w="1.2u", l="0.4u", ng="1")
MIM = {"cb": 18, "cc": 26, "cv": 30.15, "cf": 9.03, "cbase": 20, "cvb": 10}
RESISTOR = {  # (w, l) in um
    "rbb": (0.5, 20), "rb": (0.5, 20), "rl": (2, 0.5), "rv": (0.5, 40), "rq": (2, 15.2),
    "rbase_top": (0.5, 6), "rbase_bottom": (0.5, 32), "rv_top": (0.5, 30), "rv_bottom": (0.5, 47),
}

# SHEET RESISTANCE (Magic's typical extraction style), for the tank route estimate
SHEET = {"tm2": 0.011, "tm1": 0.018, "m4": 0.088, "m1": 0.110}

# FLOOR PLAN (core frame: u from the centre line outward, v up)
EDGE_U, EDGE_V = 230.0, 104.0
ARRAY_U, ARRAY_V = 18.0, 34.6
FAR_STRAP_U = {1: 9.0, -1: 13.0}                          # TopMetal2, each half's far plates to the other half
SPINE_U = [12.5 + 0.7 * index for index in range(7)]
NPN_U = [220.4 - 7.2 * index for index in range(8)]
NPN_ROLE = "pnnppnnp"                                     # common centroid along the row
BOX_U, BOX_V = 119.05, -18.95
TAIL_U, REF_U = 97.5, 95.8
CF_U, RQ_U = 151.0, 163.5
MIM_U = {"cv": 145.0, "cc": 178.0, "cb": 207.0}
MIM_V = 30.0
BUS = (MIM_U["cv"], 21.0, EDGE_U - 1.0, 36.0)                  # tank bus on TopMetal2
VAR_U, VAR_V = 100.0, (36.0, 46.0)
CORRIDOR_U = 141.0
LAG_V = {"riser": 101.0, "corridor": 93.0}                # lag channels, over 8 um clear of the bank's near bars
LAG_SHIELD_V = 97.0                                       # vss on Metal5 between the two lag channels
LAG_SWAP_U = 1.5                                          # the Metal4 jog where the channels swap tracks
LAG_SHIELD_TIE = 4.0                                      # the shields' drops to the vss lines
CORRIDOR_SHIELD = (138.5, 22.9, 143.5, 64.5)              # vss on Metal4 over the corridor's Metal2 run
CORRIDOR_WALLS = (139.0, 143.0)                           # vss on Metal2 either side of it
LINE_V = {"vddo": 18.6, "vdd": 19.6, "vss": 20.6}         # supply lines on Metal4, both halves
BIAS_V = {"var_bias": 16.0, "base_bias": 18.0}            # on Metal3, both halves
BIAS_END = {"var_bias": 96.0, "base_bias": 182.0}


class Layout:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("qvco_core")
        self.pcells = PCells(self.library)
        self.root = Frame(self.top, self.pcells)

    def cell(self, device, **params):
        return self.pcells.get(device, **params)


# DEVICE HELPERS
def fingers(frame, cell, ng, length, finger, u, v, every_strip_is_source=False):
    """Place a multi-finger MOS and wire it: sources to a Metal1 bar below, drains to a Metal2 bar over
    the channel, gates to a poly and Metal1 bar above. Returns the bars' centre lines."""
    frame.place(cell, u, v)
    pitch = length + 0.38
    strips = [u + 0.15 + index * pitch for index in range(ng + 1)]
    sources = strips if every_strip_is_source else strips[0::2]
    drains = [] if every_strip_is_source else strips[1::2]
    for x in sources:
        frame.rect("m1", x - 0.08, v - 0.9, x + 0.08, v)
    frame.rect("m1", strips[0] - 0.08, v - 0.9, strips[-1] + 0.08, v - 0.5)
    middle = v + finger / 2
    for x in drains:
        frame.via(x, middle, "m1", "m2", 1, 2)
    if drains:
        frame.rect("m2", drains[0] - 0.15, middle - 0.3, drains[-1] + 0.15, middle + 0.3)
    gates = [u + 0.34 + index * pitch + length / 2 for index in range(ng)]
    top = v + finger
    frame.rect("poly", gates[0] - length / 2, top + 0.18, gates[-1] + length / 2, top + 0.48)
    for x in gates:
        frame.via(x, top + 0.33, "poly", "m1")
    frame.rect("m1", gates[0] - 0.13, top + 0.23, gates[-1] + 0.13, top + 0.43)
    return {"source": v - 0.7, "drain": middle, "gate": top + 0.33, "left": strips[0], "right": strips[-1]}


def resistor(frame, layout, name, u, v, along_u):
    """An rppd with b=0. Along u its body starts at u; along v it starts at v. Returns both contact centres."""
    width, length = RESISTOR[name]
    cell = layout.cell("rppd", w=f"{width}u", l=f"{length}u", b="0")
    if along_u:
        frame.place(cell, u + length, v, turns=1)
        return (u - 0.28, v + width / 2), (u + length + 0.28, v + width / 2)
    frame.place(cell, u, v)
    return (u + width / 2, v - 0.28), (u + width / 2, v + length + 0.28)


def mim(frame, layout, size, u, v):
    frame.place(layout.cell("cmim", w=f"{size}u", l=f"{size}u"), u, v)


def topvias(frame, u0, v0, u1, v1):
    """TopVia2 array inside (u0, v0)-(u1, v1), the TopMetal1 and TopMetal2 both around it."""
    count_u = max(1, int((u1 - u0 - 0.9) / 1.96) + 1)
    count_v = max(1, int((v1 - v0 - 0.9) / 1.96) + 1)
    for i in range(count_u):
        for j in range(count_v):
            x, y = u0 + i * 1.96, v0 + j * 1.96
            frame.rect("tv2", x, y, x + 0.9, y + 0.9)


def plate_to_tm2(frame, size, u, v, v0, v1):
    """TopVia2 onto a MIM's top plate between v0 and v1 (frame v), inside the plate's TopMetal1."""
    topvias(frame, u + 1.1, v0, u + size - 1.1, v1)


# NPN ROW
def draw_npn_row(layout, core):
    npn = layout.pcells.kit_cell("npn13G2")
    for u, role in zip(NPN_U, NPN_ROLE):
        side = 1 if role == "p" else -1                   # collector toward its own tank bus
        core.place(npn, u, 0, turns=0 if side > 0 else 2)
        core.via(u, side * 1.13, "m1", "tm2", 3, 1)
        core.rect("tm2", u - 1.0, side * 1.13, u + 1.0, side * (BUS[1] + 1.0))
        core.via(u, -side * 1.14, "m1", "m2", 3, 1)
        core.rect("m2", u - 0.3, -side * 1.14, u + 0.3, -side * 6.3)
        core.via(u, side * 0.4, "m2", "m3")
    for side in (1, -1):
        core.rect("m2", NPN_U[-1] - 3.3, side * 6.0, NPN_U[0] + 3.3, side * 6.6)
        core.rect("m3", 125.5 if side > 0 else 145.0, side * 0.25, NPN_U[0] + 0.3, side * 0.55)
    collector_run = BUS[1] + 1.0 - 1.13


# COUPLING DEVICES IN THEIR ISOLBOX
def draw_coupling(layout, core, swapped):
    core.place(layout.cell("isolbox", **ISOLBOX), BOX_U, BOX_V)
    part = layout.cell("nmos", **COUPLING)
    rows = {}
    for side in (1, -1):
        row = core.child(0, 0, 1, side)
        rows[side] = [fingers(row, part, 13, 0.13, 2.88, u, 4.0) for u in (122.0, 134.0)]
    core.rect("m1", 121.0, -3.5, 142.0, 3.5)
    core.place(layout.cell("ptap1", w="1u", l="1u"), 130.5, -0.5)

    # emitters: p role on upper left and lower right, n role on upper right and lower left
    drain = rows[1][0]["drain"]
    core.rect("m3", 137.35, -drain, 137.65, 0.55)
    core.via(137.5, -drain, "m2", "m3")
    core.rect("m3", 125.35, 0.25, 125.65, drain)
    core.via(125.5, drain, "m2", "m3")
    core.via(145.0, -0.4, "m3", "m4")
    core.wire("m4", [(145.0, -0.4), (124.5, -0.4)], 0.3)
    core.wire("m4", [(138.5, -0.4), (138.5, drain)], 0.3)
    core.wire("m4", [(124.5, -0.4), (124.5, -drain)], 0.3)
    core.via(138.5, drain, "m2", "m4")
    core.via(124.5, -drain, "m2", "m4")

    # gates: p role on Metal5, n role on Metal4
    gate = rows[1][0]["gate"]
    core.via(125.5, gate, "m1", "m5")
    core.via(137.5, -gate, "m1", "m5")
    core.wire("m5", [(125.5, gate), (125.5, 12.25), (143.5, 12.25), (143.5, -gate), (137.5, -gate)], 0.4)
    core.wire("m5", [(125.5, 12.25), (116.28, 12.25)], 0.4)
    core.via(137.5, gate, "m1", "m4")
    core.via(125.5, -gate, "m1", "m4")
    core.wire("m4", [(137.5, gate), (137.5, 10.0), (120.5, 10.0), (120.5, -gate), (125.5, -gate)], 0.4)
    core.wire("m4", [(120.5, -gate), (120.5, -12.25), (116.28, -12.25)], 0.4)
    # The exits to the corridors take off where each net's run to its corridor has the same length
    # in both cores (16.8 um on Metal5, 29.75 um on Metal4), so the gates load alike.
    if not swapped:
        core.wire("m5", [(133.45, 12.25), (133.45, 21.5), (CORRIDOR_U, 21.5), (CORRIDOR_U, 22.22)], 0.4)
        core.wire("m4", [(120.5, -12.25), (120.5, -21.5), (CORRIDOR_U, -21.5), (CORRIDOR_U, -22.22)], 0.4)
    else:
        core.wire("m5", [(143.5, -gate), (143.5, -21.5), (CORRIDOR_U, -21.5), (CORRIDOR_U, -22.22)], 0.4)
        core.wire("m4", [(122.75, 10.0), (122.75, 21.5), (CORRIDOR_U, 21.5), (CORRIDOR_U, 22.22)], 0.4)
    gate_layer = {1: "m5" if not swapped else "m4", -1: "m4" if not swapped else "m5"}

    # tail node out through the ring, ring to vddo
    core.via(121.5, -2.0, "m1", "m2")
    core.wire("m2", [(121.5, -2.0), (116.0, -2.0), (116.0, 0.0)], 0.6)
    for side in (1, -1):
        core.via(118.5, side * LINE_V["vddo"], "m1", "m4")
    return gate_layer


# TAIL AND REFERENCE
def draw_tail(layout, core):
    tail = fingers(core, layout.cell("nmos", **TAIL), 22, 0.5, 5.09, TAIL_U, -2.545)
    core.place(layout.cell("nmos", **REFERENCE), REF_U, -2.5)
    core.rect("m1", REF_U + 0.07, -3.445, TAIL_U + 0.5, -3.045)
    core.rect("m1", REF_U + 0.07, -3.445, REF_U + 0.23, -2.5)
    core.rect("poly", REF_U + 0.34, 2.68, REF_U + 0.84, 2.98)
    core.via(REF_U + 0.59, 2.83, "poly", "m1")
    core.rect("m1", REF_U + 0.46, 2.5, REF_U + 1.11, 2.975)
    core.rect("m1", REF_U + 1.0, 2.775, TAIL_U + 0.6, 2.975)
    for u in (98.0, 104.0, 110.0, 116.0):
        core.place(layout.cell("ptap1", w="1u", l="1u"), u, -4.4)
    core.via(107.0, tail["source"] + 0.05, "m1", "m2")
    core.rect("m2", 106.8, -LINE_V["vss"], 107.2, tail["source"])
    core.via(107.0, -LINE_V["vss"], "m2", "m4")
    return tail


# BASE AND GATE FEEDS
def draw_feeds(layout, core, half, rl_layer, side):
    # rbb from the base bus of the other role (its bus lies on this side) to base_bias
    far, near = resistor(half, layout, "rbb", 180.0, 9.25, True)
    half.via(*far, "m1", "m2")
    half.rect("m2", far[0] - 0.2, far[1], far[0] + 0.2, BIAS_V["base_bias"])
    half.via(far[0], BIAS_V["base_bias"], "m2", "m3")
    half.via(*near, "m1", "m2")
    half.rect("m2", near[0] - 0.2, 6.0, near[0] + 0.2, near[1])

    # rb from this side's coupling gates to base_bias
    far, near = resistor(half, layout, "rb", 96.0, 12.0, True)
    half.via(*near, "m1", "m5" if side > 0 else "m4")
    half.via(*far, "m1", "m2")
    half.rect("m2", far[0] - 0.2, far[1], far[0] + 0.2, BIAS_V["base_bias"])
    half.via(far[0], BIAS_V["base_bias"], "m2", "m3")

    # rl between the corridor and the gate exit
    near, far = resistor(half, layout, "rl", CORRIDOR_U - 1.0, 22.5, False)
    half.via(*near, "m1", rl_layer)
    half.via(*far, "m1", "m2")


# TANK BUS AND ITS MIMS
def draw_half_tank(layout, half):
    half.rect("tm2", *BUS)
    for name, u in MIM_U.items():
        size = MIM[name]
        mim(half, layout, size, u, MIM_V)
        plate_to_tm2(half, size, u, MIM_V, MIM_V + 1.1, BUS[3] - 0.5)

    # cb bottom plate down to the base bus on this side
    drop = MIM_U["cb"] + 7.0
    half.rect("m5", drop - 1.0, 6.0, drop + 1.0, MIM_V)
    half.via(drop, 6.3, "m2", "m5")

    # cc bottom plate up to the lag channel
    cc_mid = MIM_U["cc"] + MIM["cc"] / 2
    top = LAG_V["riser"]
    half.rect("m5", cc_mid - 1.0, MIM_V + MIM["cc"], cc_mid + 1.0, top + 0.3)

    # corridor from rl up to the lag channel
    # It passes the cv plate and crosses the varactor bus, both on the varactor node of this half,
    # which is of the same sense as the corridor's lag in core I and opposite in core Q. So it runs
    # on Metal2 between vss walls, under a vss strip on Metal4, all tied to the varactors' body ties.
    arrive = LAG_V["corridor"]
    u0, v0, u1, v1 = CORRIDOR_SHIELD
    half.rect("m2", CORRIDOR_U - 0.2, 23.28, CORRIDOR_U + 0.2, v1 + 1.0)
    half.via(CORRIDOR_U, v1 + 1.0, "m2", "m4")
    half.rect("m4", CORRIDOR_U - 0.2, v1 + 1.0, CORRIDOR_U + 0.2, arrive + 0.2)
    half.via(CORRIDOR_U, arrive, "m4", "m5")
    half.rect("m4", u0, v0, u1, v1)
    half.rect("m1", 137.0, 32.7, u1, 33.3)
    for wall in CORRIDOR_WALLS:
        half.rect("m2", wall - 0.2, v0 + 1.1, wall + 0.2, v1 - 0.5)
        half.via(wall, 33.0, "m1", "m2")
        for v in (v0 + 1.5, v1 - 0.9):
            half.via(wall, v, "m2", "m4")


# CF AND RQ ACROSS THE TANK
def draw_across(layout, core):
    size = MIM["cf"]
    mim(core, layout, size, CF_U, -size / 2)
    topvias(core, CF_U + 1.1, -size / 2 + 1.1, CF_U + size - 1.5, size / 2 - 1.1)
    core.rect("tm2", CF_U + 0.5, -size / 2 + 0.6, CF_U + size - 1.5, BUS[1] + 1.0)
    core.rect("m5", CF_U + 1.0, -BUS[1] - 2.5, CF_U + size - 2.0, -size / 2)
    core.via(CF_U + size / 2 - 0.5, -BUS[1] - 2.0, "m5", "tm2")
    bottom, top = resistor(core, layout, "rq", RQ_U, -RESISTOR["rq"][1] / 2, False)
    for end, side in ((top, 1), (bottom, -1)):
        core.via(*end, "m1", "tm2", 3, 1)
        core.rect("tm2", RQ_U, end[1], RQ_U + 2.0, side * (BUS[1] + 1.0))


# VARACTORS AND THE BANK NODE
def draw_varactors(layout, half):
    part = layout.cell("nmos", **VARACTOR)
    for v in VAR_V:
        bars = fingers(half, part, 60, 0.25, 4.0, VAR_U, v, every_strip_is_source=True)
        half.rect("m1", 99.2, v - 0.9, VAR_U + 0.3, v - 0.5)
        half.via(99.5, v - 0.7, "m1", "m5")
        for u in (105.0, 115.0, 125.0, 135.0):
            half.via(u, bars["gate"], "m1", "m5")
            half.rect("m5", u - 0.3, bars["gate"], u + 0.3, 54.0)
    half.rect("m5", 99.0, -0.3, 100.0, VAR_V[1] - 0.7)
    half.rect("m5", 97.6 - 3.0, 52.0, MIM_U["cv"], 56.0)

    # body ties under the first part
    for u in range(101, 138, 6):
        half.place(layout.cell("ptap1", w="1u", l="1u"), u, 32.5)
    half.rect("m1", 101.0, 32.7, 138.0, 33.3)
    half.via(101.5, 33.0, "m1", "m4")
    half.rect("m4", 101.3, LINE_V["vss"], 101.7, 33.0)


def draw_bank_side(layout, half, side, tie_round):
    frame = half.child(ARRAY_U, ARRAY_V)
    kind = "upper" if side > 0 else "lower"
    bank.draw_array(frame, layout.pcells, kind, tie_round, SPINE_U[0] - ARRAY_U - 0.3)

    # bank node tab beside the array, down to rv; the near bar joins it at the top
    frame.rect("tm1", bank.WIDTH, -0.2, bank.WIDTH + 4.0, bank.NEAR_BAR[1])
    frame.rect("m5", bank.WIDTH + 0.6, 0.5, bank.WIDTH + 3.6, bank.HEIGHT - 0.5)
    for index in range(20):
        y = 1.0 + index * 2.2
        frame.rect("tv1", bank.WIDTH + 1.2, y, bank.WIDTH + 1.62, y + 0.42)
        frame.rect("tv1", bank.WIDTH + 2.5, y, bank.WIDTH + 2.92, y + 0.42)
    half.rect("m5", 95.6, 13.0, 97.6, ARRAY_V + 1.0)
    half.rect("m5", 90.0, 13.0, 97.6, 13.5)

    # The far plates hang on the other half's bank node: this half's far bar goes out on a TopMetal2
    # strap past the centre line to the other half's near bar, which reaches over to meet it.
    own, other = FAR_STRAP_U[side], FAR_STRAP_U[-side]
    frame.rect("tm1", own - ARRAY_U, bank.FAR_BAR[0], bank.PLATE_U[0] + 0.1, bank.FAR_BAR[1])
    frame.rect("tm1", other - ARRAY_U, bank.NEAR_BAR[0], bank.PITCH_U + bank.PLATE_U[0] + 0.1, bank.NEAR_BAR[1])
    near_bar = (ARRAY_V + bank.NEAR_BAR[0], ARRAY_V + bank.NEAR_BAR[1])
    far_bar = (ARRAY_V + bank.FAR_BAR[0], ARRAY_V + bank.FAR_BAR[1])
    half.rect("tm2", own, -near_bar[1], own + 2.0, far_bar[1])
    topvias(half, own + 0.55, far_bar[0] + 0.55, own + 1.45, far_bar[1] - 0.55)
    topvias(half, own + 0.55, -near_bar[1] + 0.55, own + 1.45, -near_bar[0] - 0.55)

    # supplies down to the lines
    frame.rect("m1", 0.3, -ARRAY_V + LINE_V["vss"], 0.7, bank.VSS_BUS[1])
    half.via(ARRAY_U + 0.5, LINE_V["vss"], "m1", "m4")
    drop = bank.WIDTH - 0.7
    frame.via(drop, bank.VDD_BUS[0] + 0.4, "m1", "m2")
    frame.rect("m2", drop - 0.2, -ARRAY_V + LINE_V["vdd"], drop + 0.2, bank.VDD_BUS[0] + 0.4)
    half.via(ARRAY_U + drop, LINE_V["vdd"], "m2", "m4")


# BIAS DIVIDERS AND BANK FEEDS IN THE BAND
def to_line(frame, point, line_v, layer):
    frame.via(*point, "m1", "m2")
    frame.rect("m2", point[0] - 0.2, min(point[1], line_v), point[0] + 0.2, max(point[1], line_v))
    frame.via(point[0], line_v, "m2", layer)


def draw_band(layout, core, half, is_core_i):
    far, near = resistor(half, layout, "rv", 50.0, 13.0, True)
    half.via(*near, "m1", "m5")
    to_line(half, far, BIAS_V["var_bias"], "m3")


# (upper resistor and its start, supply; lower resistor and its start; bias node; cap and its corner)
DIVIDERS = {
    True: ("rv_top", 55.0, "vdd", "rv_bottom", 38.0, "var_bias", "cvb", 25.0, -5.0),
    False: ("rbase_top", 79.0, "vddo", "rbase_bottom", 53.0, "base_bias", "cbase", 24.0, -10.0),
}


def draw_dividers(layout, core, is_core_i):
    upper, upper_u, supply, lower, lower_u, bias, cap, u0, v0 = DIVIDERS[is_core_i]
    left, right = resistor(core, layout, upper, upper_u, 8.25, True)
    to_line(core, left, BIAS_V[bias], "m3")
    to_line(core, right, LINE_V[supply], "m4")
    left, right = resistor(core, layout, lower, lower_u, -8.75, True)
    to_line(core, left, -BIAS_V[bias], "m3")
    to_line(core, right, -LINE_V["vss"], "m4")
    size = MIM[cap]
    mim(core, layout, size, u0, v0)
    middle = u0 + size / 2
    topvias(core, middle - 1.0, v0 + 1.1, middle + 0.5, v0 + size - 1.1)
    core.rect("tm2", middle - 1.5, v0 + 0.6, middle + 1.5, v0 + size + 5.0)
    core.via(middle, v0 + size + 4.0, "m2", "tm2")
    core.rect("m2", middle - 0.2, v0 + size + 4.0, middle + 0.2, BIAS_V[bias])
    core.via(middle, BIAS_V[bias], "m2", "m3")
    core.rect("m5", u0 + 0.5, -LINE_V["vss"], u0 + 2.0, v0)
    core.via(u0 + 1.25, -LINE_V["vss"], "m4", "m5")


# CODE INVERTERS AND SPINES
INVERTER_Y = {5: -15.0, 4: -10.0, 3: -5.0, 2: 0.0, 1: 5.0, 0: 10.0}


def draw_inverters(layout):
    root = layout.root
    n_cell = layout.cell("nmosHV", **INVERTER_N)
    p_cell = layout.cell("pmosHV", **INVERTER_P)
    tap = layout.cell("ntap1", w="1u", l="1u")
    sub = layout.cell("ptap1", w="1u", l="1u")
    for bit, y in INVERTER_Y.items():
        cell = root.child(0, y)
        cell.place(n_cell, 0, 0)
        cell.place(p_cell, 0, 2.2)
        cell.rect("poly", 0.34, 0.78, 0.74, 2.02)
        cell.via(0.49, 1.4, "poly", "m1")
        cell.rect("m1", -0.35, 1.3, 0.62, 1.5)
        cell.via(-0.2, 1.4, "m1", "m3")
        cell.rect("m1", 0.85, 0.0, 1.06, 3.4)
        cell.via(0.98, 0.3, "m1", "m3")
        cell.rect("m1", 0.07, -0.6, 0.23, 0.0)
        cell.rect("m1", -2.22, -0.6, 0.23, -0.2)
        cell.via(-1.0, -0.45, "m1", "m2")
        cell.place(sub, -2.3, -0.3)
        cell.place(tap, 2.0, 2.3)
        cell.rect("nwell", -0.62, 1.58, 3.24, 4.02)
        cell.rect("m1", 0.07, 3.4, 0.23, 4.2)
        cell.rect("m1", 0.07, 3.9, 3.8, 4.2)
        cell.rect("m1", 2.08, 3.2, 2.92, 4.2)
        cell.via(3.6, 4.05, "m1", "m2")
        index = bank.LINES.index(str(bit))
        cell.rect("m3", -SPINE_U[index] - 0.2, 1.25, -0.2, 1.55)
        root.via(-SPINE_U[index], y + 1.4, "m2", "m3")
        cell.rect("m3", 0.98, 0.15, SPINE_U[index] + 0.2, 0.45)
        root.via(SPINE_U[index], y + 0.3, "m2", "m3")
    root.rect("tgo", -0.62, -15.52, 1.7, 14.02)
    root.rect("m2", -1.2, -LINE_V["vss"], -0.8, LINE_V["vss"])
    root.rect("m2", 3.4, -LINE_V["vdd"], 3.8, LINE_V["vdd"])
    for side in (1, -1):
        root.via(-1.0, side * LINE_V["vss"], "m2", "m4")
        root.via(3.6, side * LINE_V["vdd"], "m2", "m4")


def draw_spines(layout, core, is_core_i):
    """Code spines on Metal2, each to the array that holds its bit. Core I's spines start at the pins
    on the bottom edge, core Q's at the inverters (round at its pin)."""
    for index, name in enumerate(bank.LINES):
        if is_core_i and name == "r":
            continue
        u = SPINE_U[index]
        side = 1 if bank.array_of(name) == "upper" else -1
        reach = side * (ARRAY_V + bank.line_v(name))
        ends = [reach]
        if is_core_i or name == "r":
            ends.append(-EDGE_V)
        if name != "r":
            ends.append(INVERTER_Y[int(name)] + (1.4 if is_core_i else 0.3))
        core.rect("m2", u - 0.2, min(ends), u + 0.2, max(ends))
        core.via(u, reach, "m2", "m4")


# SUPPLY AND BIAS LINES ACROSS BOTH CORES
def draw_lines(layout):
    root = layout.root
    for side in (1, -1):
        for name, v in LINE_V.items():
            end = 118.8 if name == "vddo" else 108.0
            root.rect("m4", -end, side * v - 0.2, end, side * v + 0.2)
        for name, v in BIAS_V.items():
            end = BIAS_END[name]
            root.rect("m3", -end, side * v - 0.15, end, side * v + 0.15)
    for x, (name, v) in zip((6.0, 8.0), BIAS_V.items()):
        root.rect("m2", x - 0.2, -v, x + 0.2, v)
        for side in (1, -1):
            root.via(x, side * v, "m2", "m3")
    root.rect("m4", -49.3, -0.3, 49.3, 0.3)
    for sx in (1, -1):
        root.via(sx * 49.0, 0.0, "m4", "m5")
        root.rect("m5", sx * 48.7, -0.3, sx * 99.5, 0.3)

    # lag channels
    # Each channel leaves its riser on the upper track and swaps to the lower one at the centre line,
    # so both lags of a side have the same run and the corridors cross no channel. vss shields run
    # between the tracks on either side of the swap.
    for side in (1, -1):
        half = root.child(0, 0, 1, side)
        riser, corridor = LAG_V["riser"], LAG_V["corridor"]
        far = MIM_U["cc"] + MIM["cc"] / 2 + 0.2
        half.rect("m5", -far, riser - 0.2, -LAG_SWAP_U + 0.2, riser + 0.2)
        half.via(-LAG_SWAP_U, riser, "m4", "m5")
        half.wire("m4", [(-LAG_SWAP_U, riser), (-LAG_SWAP_U, LAG_SHIELD_V), (LAG_SWAP_U, LAG_SHIELD_V),
                         (LAG_SWAP_U, corridor)], 0.4)
        half.via(LAG_SWAP_U, corridor, "m4", "m5")
        half.rect("m5", LAG_SWAP_U - 0.2, corridor - 0.2, CORRIDOR_U + 0.2, corridor + 0.2)
        half.rect("m5", -0.2, riser - 0.2, far, riser + 0.2)
        half.rect("m5", -0.2, corridor - 0.2, 0.2, riser + 0.2)
        half.rect("m5", -CORRIDOR_U - 0.2, corridor - 0.2, 0.2, corridor + 0.2)
        for sx in (1, -1):
            shield = half.child(0, 0, sx, 1)
            shield.rect("m5", LAG_SHIELD_TIE - 1.0, LAG_SHIELD_V - 0.2, CORRIDOR_U + 0.2, LAG_SHIELD_V + 0.2)
            shield.via(LAG_SHIELD_TIE, LAG_SHIELD_V, "m4", "m5")
            shield.rect("m4", LAG_SHIELD_TIE - 0.2, LINE_V["vss"], LAG_SHIELD_TIE + 0.2, LAG_SHIELD_V)


# PINS
def draw_pins(layout):
    root = layout.root
    for name, x, y in (("tank_ip", -1, 1), ("tank_in", -1, -1), ("tank_qp", 1, 1), ("tank_qn", 1, -1)):
        root.label("tm2", name, x * (EDGE_U - 1.5), y * 28.5)
    for index, name in enumerate(bank.LINES[:6]):
        root.label("m2", f"code{name}", -SPINE_U[index], -EDGE_V + 0.5)
    root.label("m2", "round", SPINE_U[6], -EDGE_V + 0.5)
    root.label("m4", "vtune", 0.0, 0.0)
    for name, v in LINE_V.items():
        root.label("m4", name, 60.0, v)
    root.label("m1", "ibias_i", -(TAIL_U + 5.0), 2.8)
    root.label("m1", "ibias_q", TAIL_U + 5.0, 2.8)


def tank_resistance(layout):
    """Series resistance from a tank pin to the devices, by sheet resistance times squares."""
    bus_length = BUS[2] - MIM_U["cv"]
    bus_width = BUS[3] - BUS[1]
    bus = SHEET["tm2"] * bus_length / bus_width
    collector = SHEET["tm2"] * (BUS[1] + 1.0 - 1.13) / 2.0 / NPN_PARTS
    return bus, collector


def main():
    layout = Layout()
    for sx, is_core_i in ((-1, True), (1, False)):
        core = Frame(layout.top, layout.pcells, 0.0, 0.0, sx, 1)
        draw_npn_row(layout, core)
        gate_layer = draw_coupling(layout, core, swapped=not is_core_i)
        draw_tail(layout, core)
        draw_across(layout, core)
        draw_dividers(layout, core, is_core_i)
        draw_spines(layout, core, is_core_i)
        for side in (1, -1):
            half = core.child(0, 0, 1, side)
            draw_feeds(layout, core, half, gate_layer[side], side)
            draw_half_tank(layout, half)
            draw_varactors(layout, half)
            draw_bank_side(layout, half, side, tie_round=is_core_i)
            draw_band(layout, core, half, is_core_i)
    draw_inverters(layout)
    draw_lines(layout)
    draw_pins(layout)

    os.makedirs(os.path.join("build", "layout"), exist_ok=True)
    layout.library.write_gds(os.path.join("build", "layout", "qvco_core.gds"))
    bus, collector = tank_resistance(layout)
    print(f"tank route estimate per node: bus {bus * 1000:.1f} mOhm to the farthest MIM, "
          f"collector straps {collector * 1000:.1f} mOhm (four in parallel)")


if __name__ == "__main__":
    main()
