# UNIT CELL
PITCH_U, PITCH_V = 7.6, 4.6
GRID = 10                                  # eight units and a ring of dummies each way
SWITCH_AT, PULLUP_AT = (0.9, 0.8), (6.0, 1.15)
STUB_V = 2.2
TRACKS = [2.85, 3.35, 3.85, 4.35]          # gate tracks on Metal2
BIT_U, BIT_V = 2.3, 1.3                    # bit node stack
TRACK_U = 5.0                              # bit track on Metal3, clear of the plate and the gate tracks
VSS_RAIL, VDD_RAIL = (0.15, 0.55), (5.75, 6.15)
MIM_AT = (1.725, 3.25)

# Unit MIM side by bit (square), as in blocks/trim_bank.sp. An off unit keeps the series of its MIM
# and its bit node's wiring, so each bit's unit is sized against its own wiring on the extracted
# core, so that every unit moves the tank by the same step. Bits 5 and 3 keep the smallest MIM; the
# lighter bits' units grow to weigh as much. Set from the codestep bench's single-bit codes: a
# change to the bank's wiring needs them set again. The round unit is sized as bit 0.
UNIT_MIM = {5: 1.15, 4: 1.165, 3: 1.15, 2: 1.225, 1: 1.205, 0: 1.175, "r": 1.175}
PLAIN_MIM = 1.15                           # dummies: the smallest MIM that passes the rules
MIM_SIZE = max(UNIT_MIM.values())
PLATE_U = (MIM_AT[0] - 0.245, MIM_AT[0] + MIM_SIZE + 0.245)  # TopMetal1 over a unit's MIM

# BITS
# A bank's two sides are drawn together: a column holds units of the side whose bank node is in this
# half of the core (near) or of the other side (far), and each pair of columns holds the same bits
# on both sides, so each unit has its partner one column over and the differential switch between
# them is short.
# One half's array holds bit 5, the other's bits 4 to 0 and the round unit. A pair's differential
# switch joins its left and right columns, whichever side each is.
PAIRS = {"upper": [5, 5, 5, 5], "lower": [4, 3, 4, "mixed"]}
MIXED = [(2, 0), (2, 0), (2, 0), (2, 0), (1, 1), (1, 1), (0, 2), ("r", 3)]  # (bit, gate track) by row
LINES = ["5", "4", "3", "2", "1", "0", "r"]  # code lines, nearest the array first
CODE_V0, LINE_PITCH = -5.8, 0.8
BUS_V = {"near": CODE_V0 - 7 * LINE_PITCH, "far": CODE_V0 - 8 * LINE_PITCH}
VSS_BUS = (-1.3, -0.5)
VDD_BUS = (GRID * PITCH_V + 0.5, GRID * PITCH_V + 1.3)
WIDTH = GRID * PITCH_U
HEIGHT = GRID * PITCH_V

# TopMetal1 bars that join each side's column plates: near above the array, far below it
NEAR_BAR = (HEIGHT + 1.8, HEIGHT + 3.8)
FAR_BAR = (-4.0, -2.0)

# BIT 3'S PARTNER BARS
# Bits 5 and 4 span pairs of columns and join on Metal4 buses, whose two sides run 0.4 um apart, so
# each of their units has about 0.16 fF more coupling to its partner than a unit of bit 3. The
# partner swings the other way while the bit is off, so that coupling counts twice against ground.
# Bit 3's two tracks therefore go on down to a bar each, Metal3 over Metal2, one above the other
# under the code lines, whose length gives bit 3's units the wiring of the bussed bits'.
BIT3_BARS_V = -8.6                         # between the strip and the bit 4 buses
BIT3_BARS_U = (25.0, 38.5)                 # around bit 3's tracks (columns 3 and 4); 13.5 um, which
                                           # gives bit 3's units bit 5's wiring a unit
BIT3_BAR_WIDTH = 0.5
BIT3_STEP_V = BIT3_BARS_V + 0.75           # the far track's step to Metal2, clear of the Metal3 bar

# DIFFERENTIAL SWITCH STRIP (under the array, for a pair of whole columns of one bit)
STRIP_U, STRIP_V = 3.4, -4.0               # eight-finger device, from the left column's left edge
FINGER_PITCH = 0.83                        # the kit's nmosHV at l = 0.45 um
STRIP_LEFT_V, STRIP_RIGHT_V = STRIP_V - 0.7, STRIP_V + 2.1
STRIP_GATE_V = STRIP_V + 1.33

# DIFFERENTIAL SWITCHES OF THE MIXED PAIR (one a row, in the dummy column beside it)
ROW_DEVICE = (2.5, 0.7)                    # in the dummy unit's frame
ROW_LEFT_V, ROW_RIGHT_V, ROW_GATE_V = 0.3, 1.3, 2.2


def line_v(name):
    return CODE_V0 - LINES.index(str(name)) * LINE_PITCH


NEAR_COLUMNS = (0, 1, 4, 5, 8, 9)


def side_of(column):
    """Columns go near, near, far, far, ... so a near plate has a far one beside it only within a
    pair, which keeps the two bank nodes' mutual capacitance to four column gaps out of nine."""
    return "near" if column in NEAR_COLUMNS else "far"


def units(kind):
    """(grid column, grid row, bit, gate track, side) of every unit that is wired."""
    found = []
    for pair, bit in enumerate(PAIRS[kind]):
        for column in (2 * pair + 1, 2 * pair + 2):
            for row in range(8):
                bit_here, track = MIXED[row] if bit == "mixed" else (bit, 0)
                found.append((column, row + 1, bit_here, track, side_of(column)))
    return found


def array_of(line):
    """The array ("upper" or "lower") whose code line this is."""
    for kind in PAIRS:
        if any(str(bit) == str(line) for _, _, bit, _, _ in units(kind)):
            return kind
    raise ValueError(f"no array holds code line {line}")


def mixed_pair(kind):
    """The left column of the mixed pair, or None."""
    pairs = PAIRS[kind]
    return 2 * pairs.index("mixed") + 1 if "mixed" in pairs else None


def draw_unit(frame, pcells, dummy, track, gate_to_m4=False, size=PLAIN_MIM):
    frame.place(pcells.get("cmim", w=f"{size}u", l=f"{size}u"), *MIM_AT)
    frame.rect("tm1", PLATE_U[0], MIM_AT[1] - 0.245, PLATE_U[1], MIM_AT[1] + max(size, PLAIN_MIM) + 0.245)
    if dummy:
        # Both plates on the bank node, so lvs drops the unit
        frame.rect("m5", 1.95, 0.9, 2.65, 2.65)
        frame.rect("tv1", 2.09, 1.2, 2.51, 1.62)
        frame.rect("tm1", PLATE_U[0], -0.2, PLATE_U[1], MIM_AT[1])
        return
    frame.rect("m5", BIT_U - 0.3, 1.0, BIT_U + 0.3, 2.65)

    # switch and pull-up
    frame.place(pcells.get("nmosHV", w="1u", l="0.45u", ng="1"), *SWITCH_AT)
    frame.place(pcells.get("pmosHV", w="0.3u", l="2u", ng="1"), *PULLUP_AT, flip=True)
    frame.rect("m1", VSS_RAIL[1], 1.1, 1.13, 1.5)
    frame.rect("m1", 1.8, 1.15, 3.55, 1.45)
    frame.via(BIT_U, BIT_V, "m1", "m5", pad="along")
    for layer in ("m2", "m4"):
        frame.rect(layer, BIT_U - 0.2, BIT_V - 0.2, BIT_U + 0.2, BIT_V + 0.2)
    frame.rect("m3", BIT_U - 0.15, BIT_V - 0.3, BIT_U + 0.15, BIT_V + 0.3)
    frame.rect("m3", BIT_U - 0.15, BIT_V - 0.1, TRACK_U + 0.15, BIT_V + 0.1)
    frame.place(pcells.get("ntap1", w="1u", l="1u"), 5.45, 2.7)
    frame.place(pcells.get("ptap1", w="1u", l="1u"), 0.2, 2.9)

    # gates
    frame.rect("poly", 1.24, 1.9, 1.69, 2.35)
    frame.rect("poly", 4.435, 1.55, 4.885, 2.35)
    frame.via(1.465, STUB_V, "poly", "m1")
    frame.via(4.66, STUB_V, "poly", "m1")
    frame.rect("m1", 1.335, STUB_V - 0.1, 4.79, STUB_V + 0.1)
    # the right unit of the mixed pair hands its gate on Metal4 to its differential switch
    frame.via(TRACKS[track], STUB_V, "m1", "m4" if gate_to_m4 else "m2", pad="along")


def draw_strip_switch(frame, pcells, left_u, right_u, gate_u):
    """Eight differential fingers under a pair of whole columns. Frame: the left column's left edge.
    Sources (five strips) go down to the left column's bit track, drains (four) up to the right one's."""
    frame.place(pcells.get("nmosHV", w="8u", l="0.45u", ng="8"), STRIP_U, STRIP_V)
    strips = [STRIP_U + 0.15 + index * FINGER_PITCH for index in range(9)]
    for index, u in enumerate(strips):
        if index % 2 == 0:
            frame.rect("m1", u - 0.08, STRIP_LEFT_V - 0.2, u + 0.08, STRIP_V)
        else:
            frame.rect("m1", u - 0.08, STRIP_V + 1.0, u + 0.08, STRIP_RIGHT_V + 0.2)
    frame.rect("m1", min(left_u - 0.15, strips[0] - 0.08), STRIP_LEFT_V - 0.2, strips[-1] + 0.08, STRIP_LEFT_V + 0.2)
    frame.via(left_u, STRIP_LEFT_V, "m1", "m3", pad="along")
    frame.rect("m1", strips[1] - 0.08, STRIP_RIGHT_V - 0.2, right_u + 0.15, STRIP_RIGHT_V + 0.2)
    frame.via(right_u, STRIP_RIGHT_V, "m1", "m3", pad="along")

    # gates joined by a poly bar above the channel, taken to the left column's gate track
    gates = [STRIP_U + 0.34 + index * FINGER_PITCH for index in range(8)]
    frame.rect("poly", gate_u - 0.2, STRIP_V + 1.18, gates[-1] + 0.45, STRIP_V + 1.48)
    frame.rect("poly", gate_u - 0.2, STRIP_GATE_V - 0.2, gate_u + 0.2, STRIP_GATE_V + 0.2)
    frame.via(gate_u, STRIP_GATE_V, "poly", "m1")
    frame.rect("m1", gate_u - 0.2, STRIP_GATE_V - 0.15, gate_u + 0.2, STRIP_GATE_V + 0.15)
    frame.via(gate_u, STRIP_GATE_V, "m1", "m2", pad="along")


def draw_row_switch(frame, pcells):
    """One differential finger in a dummy unit, fed from the left: the left column's bit on Metal4 at
    ROW_LEFT_V, the right column's on Metal3 at ROW_RIGHT_V, the gate on Metal4 at ROW_GATE_V, so the
    two bit feeds are on different layers and 1 um apart. Frame: the dummy unit."""
    u, v = ROW_DEVICE
    frame.place(pcells.get("nmosHV", w="1u", l="0.45u", ng="1"), u, v)
    source, drain, gate = u + 0.15, u + 0.98, u + 0.565
    frame.via(1.2, ROW_LEFT_V, "m1", "m4")
    frame.rect("m1", 1.0, ROW_LEFT_V - 0.1, source + 0.08, ROW_LEFT_V + 0.1)
    frame.rect("m1", source - 0.08, ROW_LEFT_V - 0.1, source + 0.08, v)
    frame.via(4.5, ROW_RIGHT_V, "m1", "m3")
    frame.rect("m1", drain - 0.08, ROW_RIGHT_V - 0.1, 4.6, ROW_RIGHT_V + 0.1)
    frame.rect("poly", gate - 0.225, v + 1.18, gate + 0.225, ROW_GATE_V + 0.25)
    frame.via(gate, ROW_GATE_V, "poly", "m1")
    frame.rect("m1", gate - 0.2, ROW_GATE_V - 0.15, gate + 0.2, ROW_GATE_V + 0.15)
    frame.via(gate, ROW_GATE_V, "m1", "m4")


def draw_bit3_bars(frame, far):
    """Bit 3's far track's step to Metal2 and its way down, and the two bars, Metal3 over Metal2."""
    low, high = BIT3_BARS_V - BIT3_BAR_WIDTH / 2, BIT3_BARS_V + BIT3_BAR_WIDTH / 2
    frame.via(far, BIT3_STEP_V, "m2", "m3", pad="along")
    frame.rect("m2", far - 0.15, low, far + 0.15, BIT3_STEP_V)
    frame.rect("m3", BIT3_BARS_U[0], low, BIT3_BARS_U[1], high)
    frame.rect("m2", BIT3_BARS_U[0], low, BIT3_BARS_U[1], high)


def draw_array(frame, pcells, kind, tie_round_to_vss, reach):
    """Both sides of one part of a trim bank: units in near and far columns on TopMetal1 column plates,
    code lines below, bit buses beside them, and every unit's differential switch."""
    wired = {(column, row): (bit, track) for column, row, bit, track, _ in units(kind)}
    mixed = mixed_pair(kind)
    for column in range(GRID):
        for row in range(GRID):
            unit = frame.child(column * PITCH_U, row * PITCH_V)
            found = wired.get((column, row))
            draw_unit(unit, pcells, found is None, found[1] if found else 0,
                      gate_to_m4=mixed is not None and column == mixed + 1,
                      size=UNIT_MIM[found[0]] if found else PLAIN_MIM)

    # wells and sheet
    frame.rect("tgo", 0.3, PITCH_V, WIDTH - 0.3, 9 * PITCH_V)
    for column in range(1, 9):
        left = column * PITCH_U
        frame.rect("nwell", left + 2.7, PITCH_V + 0.4, left + 7.07, 8 * PITCH_V + 4.4)

    # TopMetal1: one plate a column, near columns up to the near bar, far columns down to the far bar
    for column in range(GRID):
        left = column * PITCH_U
        if side_of(column) == "near":
            frame.rect("tm1", left + PLATE_U[0], -0.2, left + PLATE_U[1], NEAR_BAR[1])
        else:
            frame.rect("tm1", left + PLATE_U[0], FAR_BAR[0], left + PLATE_U[1], (GRID - 1) * PITCH_V + MIM_AT[1] + PLAIN_MIM + 0.245)
    frame.rect("tm1", PLATE_U[0], NEAR_BAR[0], WIDTH, NEAR_BAR[1])
    last_far = max(column for column in range(GRID) if side_of(column) == "far")
    frame.rect("tm1", PLATE_U[0], FAR_BAR[0], last_far * PITCH_U + PLATE_U[1], FAR_BAR[1])

    # supply rails
    frame.rect("m1", 0, VSS_BUS[0], WIDTH, VSS_BUS[1])
    frame.rect("m1", PITCH_U, VDD_BUS[0], WIDTH - 0.3, VDD_BUS[1])
    for column in range(1, 9):
        left = column * PITCH_U
        frame.rect("m1", left + VSS_RAIL[0], VSS_BUS[0], left + VSS_RAIL[1], 9 * PITCH_V)
        frame.rect("m1", left + VDD_RAIL[0], PITCH_V, left + VDD_RAIL[1], VDD_BUS[1])
        frame.place(pcells.get("ptap1", w="1u", l="1u"), left + 1.0, VSS_BUS[0] - 0.1)

    # gate tracks down to the code lines
    groups = {}
    for column, row, bit, track, _ in units(kind):
        groups.setdefault((column, track, bit), []).append(row)
    for (column, track, bit), rows in groups.items():
        u = column * PITCH_U + TRACKS[track]
        target = line_v(bit)
        frame.rect("m2", u - 0.1, target, u + 0.1, max(rows) * PITCH_V + STUB_V)
        frame.via(u, target, "m2", "m4", pad="along")
        frame.rect("m3", u - 0.15, target - 0.3, u + 0.15, target + 0.3)

    # bit tracks: a whole column's track runs down past the switch strip; a bit that spans pairs is
    # joined on its side's bus below the code lines
    segments = {}
    for column, row, bit, track, side in units(kind):
        segments.setdefault((column, bit, side), []).append(row)
    spans = {}
    for (column, bit, side), rows in segments.items():
        u = column * PITCH_U + TRACK_U
        top = max(rows) * PITCH_V + BIT_V
        bottom = min(rows) * PITCH_V + BIT_V
        if len(rows) == 8:
            bottom = STRIP_LEFT_V - 0.3
            if PAIRS[kind].count(bit) > 1:
                bottom = BUS_V[side]
                frame.via(u, bottom, "m3", "m4", pad="along")
                spans.setdefault(side, []).append(u)
            elif bit == 3:
                # on down to the partner bars: the near track onto its bar, the far one to its step
                # to Metal2 (the track is drawn to 0.1 um past bottom)
                end = BIT3_BARS_V - BIT3_BAR_WIDTH / 2 if side == "near" else BIT3_STEP_V
                bottom = end + 0.1
                if side == "far":
                    draw_bit3_bars(frame, u)
        if top > bottom:
            frame.rect("m3", u - 0.15, bottom - 0.1, u + 0.15, top + 0.1)
    for side, us in spans.items():
        frame.rect("m4", min(us) - 0.2, BUS_V[side] - 0.2, max(us) + 0.2, BUS_V[side] + 0.2)

    # differential switches
    for pair, bit in enumerate(PAIRS[kind]):
        left = 2 * pair + 1
        if bit != "mixed":
            pair_frame = frame.child(left * PITCH_U, 0)
            draw_strip_switch(pair_frame, pcells, TRACK_U, PITCH_U + TRACK_U, TRACKS[0])
            continue
        # one finger a row, in the dummy column right of the pair, fed in the row
        for row in range(1, 9):
            v = row * PITCH_V
            left_u, right_u = left * PITCH_U + BIT_U, (left + 1) * PITCH_U + BIT_U
            dummy_u = (left + 2) * PITCH_U
            gate_u = (left + 1) * PITCH_U + TRACKS[MIXED[row - 1][1]]
            frame.rect("m4", left_u - 0.1, v + ROW_LEFT_V - 0.1, left_u + 0.1, v + BIT_V)
            frame.rect("m4", left_u - 0.1, v + ROW_LEFT_V - 0.1, dummy_u + 1.2, v + ROW_LEFT_V + 0.1)
            frame.rect("m3", right_u, v + ROW_RIGHT_V - 0.1, dummy_u + 4.6, v + ROW_RIGHT_V + 0.1)
            frame.rect("m4", gate_u, v + ROW_GATE_V - 0.1, dummy_u + ROW_DEVICE[0] + 0.565, v + ROW_GATE_V + 0.1)
            draw_row_switch(frame.child(dummy_u, v), pcells)

    # code lines toward reach (u < 0)
    ends = {}
    for column, row, bit, track, _ in units(kind):
        name = str(bit)
        ends[name] = max(ends.get(name, 0), column * PITCH_U + TRACKS[track])
    for name, end in ends.items():
        start = reach
        if name == "r" and tie_round_to_vss:
            # round is tied low here, as in the schematic: switch off, pull-up on
            start = PITCH_U * 0.5
            frame.via(start, line_v("r"), "m1", "m4")
            for layer in ("m2", "m3"):
                frame.rect(layer, start - 0.2, line_v("r") - 0.2, start + 0.2, line_v("r") + 0.2)
            frame.rect("m1", start - 0.2, line_v("r"), start + 0.2, VSS_BUS[1])
        frame.rect("m4", start - 0.2, line_v(name) - 0.2, end + 0.2, line_v(name) + 0.2)
