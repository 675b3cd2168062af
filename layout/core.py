# ==============================================================================
# layout/core.py
# Drawn core: common-centroid DAC unit array
# ==============================================================================

import math
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

REFERENCE      = 20
FLOOR          = 4
CODE           = {5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
AUXILIARY      = 2

# Rows of units inside the dummy ring; the column count follows from the units
ROWS           = 5

# Drain net, unit count and map letter of each group, in M2 track order
GROUPS = [
    ("NR",   REFERENCE, "R"),
    ("NF",   FLOOR,     "F"),
    *((f"N{bit}", CODE[bit], str(bit)) for bit in (5, 4, 3, 2, 1, 0)),
    ("IAUX", AUXILIARY, "A"),
]
DUMMY          = "d"

TOP            = "figring_core"
OUTPUT         = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / f"{TOP}.gds"

# ------------------------------------------------------------------------------
# Kit layers, (number, datatype)
# ------------------------------------------------------------------------------

ACTIV          = (1, 0)
GATPOLY        = (5, 0)
CONT           = (6, 0)
NWELL          = (31, 0)
PSD            = (14, 0)
METAL1         = (8, 0)
VIA1           = (19, 0)
METAL2         = (10, 0)
VIA2           = (29, 0)
METAL3         = (30, 0)
TEXT           = 25

# ------------------------------------------------------------------------------
# Unit, one sg13_lv_pmos w=1u l=4u with its current along y (nm)
# ------------------------------------------------------------------------------

UNIT_WIDTH     = 1000
UNIT_LENGTH    = 4000
DIFFUSION      = 340
UNIT_HEIGHT    = 2 * DIFFUSION + UNIT_LENGTH

COLUMN_PITCH   = 1600
ROW_PITCH      = 5500

CONTACT        = 160
CONTACT_INSET  = 70
UNIT_CONTACTS  = 3
UNIT_CONTACT_PITCH = 350
TIE_CONTACT_PITCH  = 360
VIA            = 190
VIA_ENDCAP     = 50

POLY_ENDCAP    = 180
POLY_REACH     = 400
PSD_REACH      = 480
PSD_MARGIN     = 180

# ------------------------------------------------------------------------------
# Row wiring, y from the row's active bottom and x from the outer active edges
# ------------------------------------------------------------------------------

# N-well tie and supply strip under the sources
TAP_BOTTOM     = -560
TAP_TOP        = -260
TAP_REACH      = 700
STRIP_BOTTOM   = -510
STRIP_TOP      = 250
STRIP_REACH    = 1500

# Drain pad and the stub down to its track
PAD_BOTTOM     = 4430
PAD_TOP        = 4630
PAD_INSET      = 20
STUB_HALF      = 150

# Gate ties in the gaps and beyond the outer units
GAP_PAD_HALF_X = 145
GAP_PAD_HALF_Y = 165
END_CONTACT    = (140, 300)
END_PAD        = (90, 350)

# M2 tracks over the gates: slot 0 is IREF, the drain nets follow
TRACK_FIRST    = 620
TRACK_PITCH    = 410
TRACK_HALF     = 100

# Vertical buses: VDD on M1 both sides, drains on M3 left, IREF on M3 right
VDD_BUS        = (900, 1500)
DRAIN_BUS      = 2100
BUS_PITCH      = 500
BUS_HALF       = 140
IREF_BUS       = 2100
IREF_BUS_HALF  = 150
BUS_BOTTOM     = -1500
PIN_RISE       = 200

WELL_REACH     = 1000
WELL_BELOW     = -1000
WELL_ABOVE     = 5000

# ------------------------------------------------------------------------------
# Substrate tie ring around the core
# ------------------------------------------------------------------------------

RING_GAP       = 600
RING_WIDTH     = 400
RING_PSD       = 100


# ==============================================================================
# Drawing helpers
# ==============================================================================

def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def spread(start, stop):
    """Lower edges of contacts spread evenly over Activ from start to stop."""
    span = stop - start - 2 * CONTACT_INSET
    count = max(1, (span - CONTACT) // TIE_CONTACT_PITCH + 1)
    first = start + CONTACT_INSET + (span - CONTACT - (count - 1) * TIE_CONTACT_PITCH) // 2
    return [first + index * TIE_CONTACT_PITCH for index in range(count)]


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=TEXT))


# ==============================================================================
# Unit array
# ==============================================================================

class UnitArray:
    """Units in a point-symmetric grid inside a ring of dummies."""

    def __init__(self, groups, rows):
        self.groups = groups
        self.rows = rows
        units = sum(count for _, count, _ in groups)
        odd = [net for net, count, _ in groups if count % 2]
        if rows % 2 == 0 or len(odd) != 1:
            raise SystemExit(f"point symmetry needs an odd row count and one odd group for the centre, not {odd}")
        self.columns = math.ceil(units / rows)
        if self.columns % 2 == 0:
            self.columns += 1
        self.spares = rows * self.columns - units
        self.grid = self.place()

    # --------------------------------------------------------------------------
    # Common-centroid placement
    # --------------------------------------------------------------------------

    def mirror(self, row, column):
        return self.rows - 1 - row, self.columns - 1 - column

    def place(self):
        grid = {}
        centre = (self.rows // 2, self.columns // 2)
        grid[centre] = next(letter for _, count, letter in self.groups if count % 2)

        # Spare cells join the ring from the row ends inward. A dummy between
        # real units would cut the IREF poly and leave its own gate no tie.
        spare_pairs = self.spares // 2
        for depth in range(self.columns):
            for row in sorted(range(self.rows), key=lambda row: -abs(row - centre[0])):
                cell = (row, depth)
                if spare_pairs and cell not in grid:
                    grid[cell] = grid[self.mirror(*cell)] = DUMMY
                    spare_pairs -= 1

        # Pairs nearest the centre first, each to the group most behind its
        # share, so that every group spreads from the centre to the edge.
        pairs = [(row, column) for row in range(self.rows) for column in range(self.columns)
                 if (row, column) not in grid and (row, column) < self.mirror(row, column)]
        pairs.sort(key=lambda cell: (math.hypot((cell[0] - centre[0]) * ROW_PITCH, (cell[1] - centre[1]) * COLUMN_PITCH),
                                     math.atan2(cell[0] - centre[0], cell[1] - centre[1])))
        needed = {letter: count // 2 for _, count, letter in self.groups}
        given = dict.fromkeys(needed, 0)
        total = sum(needed.values())
        for step, cell in enumerate(pairs, start=1):
            letter = max(needed, key=lambda letter: (needed[letter] * step / total - given[letter], needed[letter]))
            given[letter] += 1
            grid[cell] = grid[self.mirror(*cell)] = letter
        return grid

    @property
    def drawn_rows(self):
        return self.rows + 2

    @property
    def drawn_columns(self):
        return self.columns + 2

    def letter(self, row, column):
        """Group letter at a drawn position, the dummy ring included."""
        inside = 1 <= row <= self.rows and 1 <= column <= self.columns
        return self.grid[(row - 1, column - 1)] if inside else DUMMY

    def map(self):
        return "\n".join(" ".join(self.letter(row, column) for column in range(self.drawn_columns))
                         for row in reversed(range(self.drawn_rows)))

    def dummies(self):
        return sum(self.letter(row, column) == DUMMY for row in range(self.drawn_rows) for column in range(self.drawn_columns))

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, library, top, origin):
        """Draws the array as its own cell, placed in top at origin. Returns the extent in top."""
        cell = library.new_cell(f"{TOP}_units")
        nets = {letter: net for net, _, letter in self.groups}
        slots = {letter: index + 1 for index, (_, _, letter) in enumerate(self.groups)}
        right = (self.drawn_columns - 1) * COLUMN_PITCH + UNIT_WIDTH
        last_column = self.drawn_columns - 1
        drain_bus = {letter: -(DRAIN_BUS + index * BUS_PITCH) for index, (_, _, letter) in enumerate(self.groups)}
        iref_bus = right + IREF_BUS
        drain_top, iref_top = {}, None

        for row in range(self.drawn_rows):
            base = row * ROW_PITCH
            letters = [self.letter(row, column) for column in range(self.drawn_columns)]

            # N-well tie, supply strip and implant
            box(cell, ACTIV, -TAP_REACH, base + TAP_BOTTOM, right + TAP_REACH, base + TAP_TOP)
            for x in spread(-TAP_REACH, right + TAP_REACH):
                square(cell, CONT, x + CONTACT // 2, base + (TAP_BOTTOM + TAP_TOP) // 2, CONTACT)
            box(cell, METAL1, -STRIP_REACH, base + STRIP_BOTTOM, right + STRIP_REACH, base + STRIP_TOP)
            box(cell, PSD, -PSD_REACH, base - PSD_MARGIN, right + PSD_REACH, base + UNIT_HEIGHT + PSD_MARGIN)

            # Units
            rightmost = {}
            for column, letter in enumerate(letters):
                left = column * COLUMN_PITCH
                centre = left + UNIT_WIDTH // 2
                box(cell, ACTIV, left, base, left + UNIT_WIDTH, base + UNIT_HEIGHT)
                for index in range(UNIT_CONTACTS):
                    x = left + CONTACT_INSET + index * UNIT_CONTACT_PITCH
                    box(cell, CONT, x, base + CONTACT_INSET, x + CONTACT, base + CONTACT_INSET + CONTACT)
                    box(cell, CONT, x, base + UNIT_HEIGHT - CONTACT_INSET - CONTACT, x + CONTACT, base + UNIT_HEIGHT - CONTACT_INSET)
                box(cell, METAL1, left + PAD_INSET, base + PAD_BOTTOM, left + UNIT_WIDTH - PAD_INSET, base + PAD_TOP)
                if letter == DUMMY:
                    # drain stub down to the source strip
                    box(cell, METAL1, centre - STUB_HALF, base, centre + STUB_HALF, base + PAD_TOP)
                    continue
                track = base + TRACK_FIRST + slots[letter] * TRACK_PITCH
                box(cell, METAL1, centre - STUB_HALF, track - VIA // 2 - VIA_ENDCAP, centre + STUB_HALF, base + PAD_TOP)
                square(cell, VIA1, centre, track, VIA)
                rightmost[letter] = centre

            # Gate poly, one piece for each run of like gates
            runs = []
            for column, letter in enumerate(letters):
                gate = "VDD" if letter == DUMMY else "IREF"
                if runs and runs[-1][0] == gate:
                    runs[-1][2] = column
                else:
                    runs.append([gate, column, column])
            gaps = []
            for gate, first, last in runs:
                if gate == "VDD" and 0 < first and last < last_column:
                    raise SystemExit(f"row {row} has dummies between real units, and their gates have no tie")
                start = first * COLUMN_PITCH - (POLY_REACH if first == 0 else POLY_ENDCAP)
                stop = last * COLUMN_PITCH + UNIT_WIDTH + (POLY_REACH if last == last_column else POLY_ENDCAP)
                box(cell, GATPOLY, start, base + DIFFUSION, stop, base + DIFFUSION + UNIT_LENGTH)
                gaps += [(gate, column * COLUMN_PITCH + (COLUMN_PITCH + UNIT_WIDTH) // 2) for column in range(first, last)]

            # Gate ties
            tie = base + TRACK_FIRST
            for gate, x in gaps:
                square(cell, CONT, x, tie, CONTACT)
                bottom = base if gate == "VDD" else tie - GAP_PAD_HALF_Y
                box(cell, METAL1, x - GAP_PAD_HALF_X, bottom, x + GAP_PAD_HALF_X, tie + GAP_PAD_HALF_Y)
                if gate == "IREF":
                    square(cell, VIA1, x, tie, VIA)
            for edge, outward in ((0, -1), (right, 1)):
                box(cell, CONT, edge + outward * END_CONTACT[0], tie - CONTACT // 2, edge + outward * END_CONTACT[1], tie + CONTACT // 2)
                box(cell, METAL1, edge + outward * END_PAD[0], base, edge + outward * END_PAD[1], tie + CONTACT // 2 + VIA_ENDCAP)

            # Tracks to the buses
            iref_gaps = [x for gate, x in gaps if gate == "IREF"]
            if rightmost and not iref_gaps:
                raise SystemExit(f"row {row} has real units but no gap for an IREF contact")
            if iref_gaps:
                box(cell, METAL2, min(iref_gaps) - VIA // 2 - VIA_ENDCAP, tie - TRACK_HALF, iref_bus + VIA // 2 + VIA_ENDCAP, tie + TRACK_HALF)
                square(cell, VIA2, iref_bus, tie, VIA)
                iref_top = tie
            for letter, reach in rightmost.items():
                track = base + TRACK_FIRST + slots[letter] * TRACK_PITCH
                box(cell, METAL2, drain_bus[letter] - VIA // 2 - VIA_ENDCAP, track - TRACK_HALF, reach + VIA // 2 + VIA_ENDCAP, track + TRACK_HALF)
                square(cell, VIA2, drain_bus[letter], track, VIA)
                drain_top[letter] = track

        # Vertical buses
        top_strip = (self.drawn_rows - 1) * ROW_PITCH + STRIP_TOP
        box(cell, METAL1, -VDD_BUS[1], STRIP_BOTTOM, -VDD_BUS[0], top_strip)
        box(cell, METAL1, right + VDD_BUS[0], STRIP_BOTTOM, right + VDD_BUS[1], top_strip)
        for letter, x in drain_bus.items():
            box(cell, METAL3, x - BUS_HALF, BUS_BOTTOM, x + BUS_HALF, drain_top[letter] + VIA // 2 + VIA_ENDCAP)
        box(cell, METAL3, iref_bus - IREF_BUS_HALF, BUS_BOTTOM, iref_bus + IREF_BUS_HALF, iref_top + VIA // 2 + VIA_ENDCAP)

        # One n-well for every unit
        well_top = (self.drawn_rows - 1) * ROW_PITCH + WELL_ABOVE
        box(cell, NWELL, -WELL_REACH, WELL_BELOW, right + WELL_REACH, well_top)

        # Placement and pins in the top cell
        x0, y0 = origin
        top.add(gdstk.Reference(cell, (x0 / 1000, y0 / 1000)))
        pin = y0 + BUS_BOTTOM + PIN_RISE
        for letter, x in drain_bus.items():
            label(top, METAL3, nets[letter], x0 + x, pin)
        label(top, METAL3, "IREF", x0 + iref_bus, pin)
        label(top, METAL1, "VDD", x0 - (VDD_BUS[0] + VDD_BUS[1]) // 2, y0 + STRIP_BOTTOM + PIN_RISE)
        return (x0 + min(drain_bus.values()) - BUS_HALF, y0 + BUS_BOTTOM, x0 + iref_bus + IREF_BUS_HALF, y0 + well_top)


# ==============================================================================
# Substrate tie ring
# ==============================================================================

def substrate_ring(cell, extent):
    inner = (extent[0] - RING_GAP, extent[1] - RING_GAP, extent[2] + RING_GAP, extent[3] + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    bottom = (outer[0], outer[1], outer[2], inner[1])
    above = (outer[0], inner[3], outer[2], outer[3])
    left = (outer[0], inner[1], inner[0], inner[3])
    right = (inner[2], inner[1], outer[2], inner[3])
    for side in (bottom, above, left, right):
        box(cell, ACTIV, *side)
        box(cell, METAL1, *side)
        box(cell, PSD, side[0] - RING_PSD, side[1] - RING_PSD, side[2] + RING_PSD, side[3] + RING_PSD)

    # Contacts of the corners belong to the horizontal sides
    for side in (bottom, above):
        for x in spread(side[0], side[2]):
            square(cell, CONT, x + CONTACT // 2, (side[1] + side[3]) // 2, CONTACT)
    for side in (left, right):
        for y in spread(side[1] + TIE_CONTACT_PITCH - CONTACT_INSET, side[3] - TIE_CONTACT_PITCH + CONTACT_INSET):
            square(cell, CONT, (side[0] + side[2]) // 2, y + CONTACT // 2, CONTACT)

    label(cell, METAL1, "VSS", (outer[0] + outer[2]) // 2, (outer[1] + inner[1]) // 2)


# ==============================================================================
# Core
# ==============================================================================

def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP)

    # Parts
    array = UnitArray(GROUPS, ROWS)
    extent = array.draw(library, top, (0, 0))

    # Substrate ring around every part
    substrate_ring(top, extent)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {OUTPUT}")
    print(f"{array.rows} x {array.columns} units in a ring of dummies, {array.dummies()} dummies, "
          f"unit pitch {COLUMN_PITCH / 1000:g} x {ROW_PITCH / 1000:g} um")
    print(f"core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print(array.map())


if __name__ == "__main__":
    main()
