from geometry import Frame

# UNIT CELL
PITCH_U, PITCH_V = 7.6, 4.6
GRID = 10                                  # eight units and a ring of dummies each way
SWITCH_AT, PULLUP_AT = (0.9, 0.8), (6.0, 1.15)
STUB_V = 2.2
TRACKS = [2.85, 3.35, 3.85, 4.35]          # gate tracks on Metal2
BIT_U, BIT_V = 2.3, 1.3                    # bit node stack, Metal3 track above it
VSS_RAIL, VDD_RAIL = (0.15, 0.55), (5.75, 6.15)
MIM_AT = (1.725, 3.25)

# BITS
# Whole columns for the upper bits, centred; the small bits share the middle column.
COLUMNS = [5, 4, 5, 3, "mixed", 5, 4, 5]
MIXED = [(2, 0), (2, 0), (2, 0), (2, 0), (1, 1), (1, 1), (0, 2), ("r", 3)]  # (bit, gate track) by row
LINES = ["5", "4", "3", "2", "1", "0", "r"]  # code lines, nearest the array first
CODE_V0, LINE_PITCH = -2.2, 0.8
BUS_V = {5: CODE_V0 - 7 * LINE_PITCH, 4: CODE_V0 - 8 * LINE_PITCH}
VSS_BUS = (-1.3, -0.5)
VDD_BUS = (GRID * PITCH_V + 0.5, GRID * PITCH_V + 1.3)
WIDTH = GRID * PITCH_U
HEIGHT = GRID * PITCH_V


def line_v(name):
    return CODE_V0 - LINES.index(str(name)) * LINE_PITCH


def units():
    """(grid column, grid row, bit, gate track) of every unit that is wired."""
    found = []
    for column, bit in enumerate(COLUMNS):
        for row in range(8):
            found.append((column + 1, row + 1, *(MIXED[row] if bit == "mixed" else (bit, 0))))
    return found


def draw_unit(frame, pcells, dummy, track):
    mim = pcells.get("cmim", w="1.15u", l="1.15u")
    frame.place(mim, *MIM_AT)
    frame.rect("tm1", MIM_AT[0] - 0.245, MIM_AT[1] - 0.245, MIM_AT[0] + 1.395, MIM_AT[1] + 1.395)
    if dummy:
        # Both plates on the bank node, so lvs drops the unit
        frame.rect("m5", 1.95, 0.9, 2.65, 2.65)
        frame.rect("tv1", 2.09, 1.2, 2.51, 1.62)
        frame.rect("tm1", MIM_AT[0] - 0.245, -0.2, MIM_AT[0] + 1.395, MIM_AT[1])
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
    frame.place(pcells.get("ntap1", w="1u", l="1u"), 5.45, 2.7)
    frame.place(pcells.get("ptap1", w="1u", l="1u"), 0.2, 2.9)

    # gates
    frame.rect("poly", 1.24, 1.9, 1.69, 2.35)
    frame.rect("poly", 4.435, 1.55, 4.885, 2.35)
    frame.via(1.465, STUB_V, "poly", "m1")
    frame.via(4.66, STUB_V, "poly", "m1")
    frame.rect("m1", 1.335, STUB_V - 0.1, 4.79, STUB_V + 0.1)
    frame.via(TRACKS[track], STUB_V, "m1", "m2")


def draw_array(frame, pcells, tie_round_to_vss, reach):
    """One side of a trim bank: 64 units on the top-plate sheet, code lines below, bit buses beside them."""
    wired = {(column, row): (bit, track) for column, row, bit, track in units()}
    for column in range(GRID):
        for row in range(GRID):
            unit = frame.child(column * PITCH_U, row * PITCH_V)
            found = wired.get((column, row))
            draw_unit(unit, pcells, found is None, found[1] if found else 0)

    # wells and sheet
    frame.rect("tgo", 0.3, PITCH_V, WIDTH - 0.3, 9 * PITCH_V)
    for column in range(1, 9):
        left = column * PITCH_U
        frame.rect("nwell", left + 2.7, PITCH_V + 0.4, left + 7.07, 8 * PITCH_V + 4.4)
    # One TopMetal1 strip a row, joined at the side, keeps the bank node off the bit nodes' plates.
    for row in range(GRID):
        middle = row * PITCH_V + MIM_AT[1] + 0.575
        frame.rect("tm1", MIM_AT[0] - 0.245, middle - 0.82, WIDTH, middle + 0.82)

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
    for column, row, bit, track in units():
        groups.setdefault((column, track, bit), []).append(row)
    for (column, track, bit), rows in groups.items():
        u = column * PITCH_U + TRACKS[track]
        name = "r" if bit == "r" else str(bit)
        target = line_v(name)
        frame.rect("m2", u - 0.1, target, u + 0.1, max(rows) * PITCH_V + STUB_V)
        frame.via(u, target, "m2", "m4", pad="along")
        frame.rect("m3", u - 0.15, target - 0.3, u + 0.15, target + 0.3)

    # bit tracks, joined below the code lines where a bit spans columns
    segments = {}
    for column, row, bit, track in units():
        segments.setdefault((column, bit), []).append(row)
    for (column, bit), rows in segments.items():
        u = column * PITCH_U + BIT_U
        top = max(rows) * PITCH_V + BIT_V
        bottom = min(rows) * PITCH_V + BIT_V
        if bit in BUS_V:
            bottom = BUS_V[bit]
            frame.via(u, bottom, "m3", "m4", pad="along")
        if top > bottom:
            frame.rect("m3", u - 0.15, bottom - 0.1, u + 0.15, top + 0.1)
    for bit, v in BUS_V.items():
        columns = [index + 1 for index, one in enumerate(COLUMNS) if one == bit]
        frame.rect("m4", columns[0] * PITCH_U + BIT_U - 0.2, v - 0.2, columns[-1] * PITCH_U + BIT_U + 0.2, v + 0.2)

    # code lines toward reach (u < 0)
    ends = {}
    for column, row, bit, track in units():
        name = "r" if bit == "r" else str(bit)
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
