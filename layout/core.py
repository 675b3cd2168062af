# ==============================================================================
# layout/core.py
# Drawn core: ring and common-centroid DAC unit array
# ==============================================================================

import math
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

REFERENCE      = 20
FLOOR          = 8
CODE           = {5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
AUXILIARY      = 4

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
# Ring, y from the array's n-well top and x from its left unit edge (nm)
# ------------------------------------------------------------------------------

# Fingers as the kit's PCells draw them; drains are wider where a Via1 lands
END_DIFFUSION  = 340
MID_DIFFUSION  = 380
CONTACT_PITCH  = 340
GATE_ENDCAP    = 180
METAL_HALF     = 80
DRAIN_HALF     = 105
GATE_PAD       = (290, 320)

# Header, its n-well joined to the array's
HEADER_FINGERS = 24
HEADER_WIDTH   = 5000
HEADER_LENGTH  = 300
HEADER_LEFT    = -5500
HEADER_BOTTOM  = 160
HEADER_BAR     = (5340, 5640)
VBP_TRACK      = 5490
VBP_HALF       = 140
VBP_REACH      = 300
# The VDD strap lies on the drain pads of the top dummy row, which are VDD.
STRAP          = (PAD_BOTTOM - WELL_ABOVE, -70)
RAIL_STRIP     = (5880, 6380)

# Rail capacitor: fingers, finger width and length
RAIL_CAPACITOR = (4, 2500, 2500)
CAPACITOR_LEFT = 11800
CAPACITOR_GATE = 3600
RISER_INSET    = 300

# Substrate tie and rail capacitor row
TIE            = (260, 600)
TIE_LEFT       = 11740
TIE_PSD        = 30
NMOS_BOTTOM    = 950

# Inverter stages, 4 fingers each, neighbours sharing a source. Each finger
# runs unbroken from the NMOS to the PMOS, as in a standard cell. Ring nodes
# stay short and apart, since in a three-stage ring every coupling lies
# between one stage's input and output and loads it about twice over.
STAGE_LEFT     = 24300
STAGE_BOTTOM   = 2000
STAGE_FINGERS  = 4
STAGE_LENGTH   = 130
NMOS_WIDTH     = 900
PMOS_WIDTH     = 1350
STAGE_GAP      = 660
STRAP_HALF     = 80
PMOS_PSD       = (180, 300)
WELL_ENCLOSURE = 310
TAP_ENCLOSURE  = 240

# Gap, y from the NMOS top. Each node's Metal1 join runs from its stage's
# drains to the next stage's contact beside their shared source, over the
# gate bar of its own stage after the first; x from the source centre.
JOIN           = (250, 410)
GAP_POLY       = (180, 480)
GAP_METAL      = (200, 460)
GAP_POLY_X     = (20, 320)
GAP_CONTACT_X  = (90, 250)

# Above the PMOS, y from its top: the first stage's gate bar and contact,
# where the wrap node arrives on Metal2, then the RAIL tap
TOP_BAR        = (300, 460)
TOP_POLY       = (300, 600)
TOP_CONTACT    = 450
TOP_METAL      = (215, 105)       # half sizes, wide for the Metal1 minimum area
TAP            = (700, 1060)
TAP_METAL      = 750

# Hold NMOS under the outer drains, a vertical dogbone, y from the NMOS bottom
HOLD_DRAIN_TOP = -280
HOLD_PAD       = 300
HOLD_WIDTH     = 150
HOLD_LENGTH    = 130
ENB_X          = 500              # beyond the last source
ENB_METAL      = 150              # half size, for the Metal1 minimum area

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


def spread(start, stop, pitch=TIE_CONTACT_PITCH):
    """Lower edges of contacts spread evenly over Activ from start to stop."""
    span = stop - start - 2 * CONTACT_INSET
    count = max(1, (span - CONTACT) // pitch + 1)
    first = start + CONTACT_INSET + (span - CONTACT - (count - 1) * pitch) // 2
    return [first + index * pitch for index in range(count)]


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
# Ring
# ==============================================================================

def finger_row(cell, x, y, fingers, width, length):
    """Activ and S/D contacts of one row of fingers. Returns S/D centres and gate spans."""
    right = x + 2 * END_DIFFUSION + fingers * length + (fingers - 1) * MID_DIFFUSION
    box(cell, ACTIV, x, y, right, y + width)
    gates = [(x + END_DIFFUSION + index * (length + MID_DIFFUSION),
              x + END_DIFFUSION + index * (length + MID_DIFFUSION) + length) for index in range(fingers)]
    centres = [x + CONTACT_INSET + CONTACT // 2] + [stop + MID_DIFFUSION // 2 for _, stop in gates[:-1]]
    centres.append(right - CONTACT_INSET - CONTACT // 2)
    rows = spread(y, y + width, CONTACT_PITCH)
    for centre in centres:
        for bottom in rows:
            box(cell, CONT, centre - CONTACT // 2, bottom, centre + CONTACT // 2, bottom + CONTACT)
    return centres, gates, (rows[0] - VIA_ENDCAP, rows[-1] + CONTACT + VIA_ENDCAP)


def gate_pad(cell, x, y):
    """Poly contact with a Metal1 pad, and a Via1 stacked on it."""
    square(cell, CONT, x, y, CONTACT)
    box(cell, METAL1, x - GATE_PAD[0] // 2, y - GATE_PAD[1] // 2, x + GATE_PAD[0] // 2, y + GATE_PAD[1] // 2)
    square(cell, VIA1, x, y, VIA)


class Ring:
    """Header, rail capacitor, three inverter stages and the hold NMOS."""

    def __init__(self):
        self.nmos_top = STAGE_BOTTOM + NMOS_WIDTH
        self.pmos_bottom = self.nmos_top + STAGE_GAP
        self.pmos_top = self.pmos_bottom + PMOS_WIDTH
        self.join = (self.nmos_top + JOIN[0], self.nmos_top + JOIN[1])
        self.tap = (self.pmos_top + TAP[0], self.pmos_top + TAP[1])
        # Input and output of each stage, in order along x
        self.stages = [("NODE3", "RING"), ("RING", "NODE2"), ("NODE2", "NODE3")]
        self.holds = ["RING", "NODE3"]

    # --------------------------------------------------------------------------
    # Header
    # --------------------------------------------------------------------------

    def header(self, cell):
        top = HEADER_BOTTOM + HEADER_WIDTH
        centres, gates, contacts = finger_row(cell, HEADER_LEFT, HEADER_BOTTOM, HEADER_FINGERS, HEADER_WIDTH, HEADER_LENGTH)
        right = centres[-1] + CONTACT // 2 + CONTACT_INSET

        # Gate fingers joined by a bar above the Activ
        for start, stop in gates:
            box(cell, GATPOLY, start, HEADER_BOTTOM - GATE_ENDCAP, stop, HEADER_BAR[1])
        box(cell, GATPOLY, gates[0][0], HEADER_BAR[0], gates[-1][1], HEADER_BAR[1])

        # Sources down to the VDD strap, drains up to the rail strip. The strap
        # ends on a whole pad, since a pad edge just beyond it makes a notch.
        pad_right = UNIT_WIDTH - PAD_INSET
        strap_right = math.ceil((right - pad_right) / COLUMN_PITCH) * COLUMN_PITCH + pad_right
        box(cell, METAL1, HEADER_LEFT, STRAP[0], strap_right, STRAP[1])
        for position, centre in enumerate(centres):
            if position % 2 == 0:
                box(cell, METAL1, centre - METAL_HALF, STRAP[0], centre + METAL_HALF, contacts[1])
            else:
                box(cell, METAL1, centre - METAL_HALF, contacts[0], centre + METAL_HALF, RAIL_STRIP[1])

        # VBP contacts on the bar between drains, joined on Metal2
        pads = centres[2:-2:2]
        for x in pads:
            gate_pad(cell, x, VBP_TRACK)
        box(cell, METAL2, HEADER_LEFT - VBP_REACH, VBP_TRACK - VBP_HALF, pads[-1] + VIA // 2 + VIA_ENDCAP, VBP_TRACK + VBP_HALF)

        # Implant and the n-well, which joins the array's
        box(cell, PSD, HEADER_LEFT - PMOS_PSD[0], HEADER_BOTTOM - PMOS_PSD[1], right + PMOS_PSD[0], top + PMOS_PSD[1])
        box(cell, NWELL, HEADER_LEFT - WELL_ENCLOSURE, HEADER_BOTTOM - WELL_ENCLOSURE, right + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
        return right

    # --------------------------------------------------------------------------
    # Rail capacitor
    # --------------------------------------------------------------------------

    def rail_capacitor(self, cell):
        centres, gates, contacts = finger_row(cell, CAPACITOR_LEFT, NMOS_BOTTOM, *RAIL_CAPACITOR)

        # Source and drain to the tie, gate up to the rail strip
        for centre in centres:
            box(cell, METAL1, centre - METAL_HALF, TIE[0], centre + METAL_HALF, contacts[1])
        for start, stop in gates:
            box(cell, GATPOLY, start, NMOS_BOTTOM - GATE_ENDCAP, stop, CAPACITOR_GATE + CONTACT + CONTACT_INSET)
            for x in spread(start + RISER_INSET - CONTACT_INSET, stop - RISER_INSET + CONTACT_INSET):
                box(cell, CONT, x, CAPACITOR_GATE, x + CONTACT, CAPACITOR_GATE + CONTACT)
            box(cell, METAL1, start + RISER_INSET, CAPACITOR_GATE - VIA_ENDCAP, stop - RISER_INSET, RAIL_STRIP[1])

    # --------------------------------------------------------------------------
    # Inverter stages
    # --------------------------------------------------------------------------

    def inverters(self, cell):
        """Returns the right Activ edge, the S/D centres and the NMOS contact span."""
        fingers = STAGE_FINGERS * len(self.stages)
        centres, gates, nmos_contacts = finger_row(cell, STAGE_LEFT, STAGE_BOTTOM, fingers, NMOS_WIDTH, STAGE_LENGTH)
        _, _, pmos_contacts = finger_row(cell, STAGE_LEFT, self.pmos_bottom, fingers, PMOS_WIDTH, STAGE_LENGTH)
        right = centres[-1] + CONTACT // 2 + CONTACT_INSET
        top_bar = (self.pmos_top + TOP_BAR[0], self.pmos_top + TOP_BAR[1])

        # Sources: NMOS down to the tie, PMOS up to the tap
        for centre in centres[::2]:
            box(cell, METAL1, centre - METAL_HALF, TIE[0], centre + METAL_HALF, nmos_contacts[1])
            box(cell, METAL1, centre - METAL_HALF, pmos_contacts[0], centre + METAL_HALF, self.pmos_top + TAP_METAL)

        # Drain straps from the NMOS to the PMOS contacts
        for centre in centres[1::2]:
            box(cell, METAL1, centre - STRAP_HALF, nmos_contacts[0], centre + STRAP_HALF, pmos_contacts[1])

        for index in range(len(self.stages)):
            first = index * STAGE_FINGERS
            source = centres[first]
            drains = (centres[first + 1], centres[first + 3])
            last_gate = gates[first + STAGE_FINGERS - 1][1]

            # Fingers; the first stage's run on to its bar above the PMOS
            finger_top = top_bar[1] if index == 0 else self.pmos_top + GATE_ENDCAP
            for start, stop in gates[first:first + STAGE_FINGERS]:
                box(cell, GATPOLY, start, STAGE_BOTTOM - GATE_ENDCAP, stop, finger_top)

            if index == 0:
                # Bar and contact above the PMOS, over the second drain
                x, y = drains[1], self.pmos_top + TOP_CONTACT
                box(cell, GATPOLY, gates[first][0], top_bar[0], last_gate, top_bar[1])
                box(cell, GATPOLY, x - CONTACT // 2 - CONTACT_INSET, self.pmos_top + TOP_POLY[0], x + CONTACT // 2 + CONTACT_INSET, self.pmos_top + TOP_POLY[1])
                square(cell, CONT, x, y, CONTACT)
                box(cell, METAL1, x - TOP_METAL[0], y - TOP_METAL[1], x + TOP_METAL[0], y + TOP_METAL[1])
                square(cell, VIA1, x, y, VIA)
            else:
                # Bar under the join and contact beside the shared source
                box(cell, GATPOLY, source + GAP_POLY_X[0], self.join[0], last_gate, self.join[1])
                box(cell, GATPOLY, source + GAP_POLY_X[0], self.nmos_top + GAP_POLY[0], source + GAP_POLY_X[1], self.nmos_top + GAP_POLY[1])
                box(cell, CONT, source + GAP_CONTACT_X[0], self.join[0], source + GAP_CONTACT_X[1], self.join[1])
                box(cell, METAL1, source + GAP_CONTACT_X[0], self.nmos_top + GAP_METAL[0], source + GAP_CONTACT_X[1], self.nmos_top + GAP_METAL[1])

            # Output join, on to the next stage's contact
            if index + 1 < len(self.stages):
                end = centres[first + STAGE_FINGERS] + GAP_CONTACT_X[1]
            else:
                end = drains[1] + STRAP_HALF
            box(cell, METAL1, drains[0] - STRAP_HALF, self.join[0], end, self.join[1])

        # Wrap node: the last stage's first drain up on Metal2 and back over
        # the PMOS row to the first stage's contact
        x = centres[2 * STAGE_FINGERS + 1]
        y = pmos_contacts[1] - VIA_ENDCAP - CONTACT // 2
        top = self.pmos_top + TOP_CONTACT
        box(cell, METAL1, x - DRAIN_HALF, y - VIA // 2 - VIA_ENDCAP, x + DRAIN_HALF, y + VIA // 2 + VIA_ENDCAP)
        square(cell, VIA1, x, y, VIA)
        box(cell, METAL2, x - TRACK_HALF, y - VIA // 2 - VIA_ENDCAP, x + TRACK_HALF, top + TRACK_HALF)
        box(cell, METAL2, centres[3] - VIA // 2 - VIA_ENDCAP, top - TRACK_HALF, x + TRACK_HALF, top + TRACK_HALF)

        # Implant, RAIL n-well and its tap
        box(cell, PSD, STAGE_LEFT - PMOS_PSD[0], self.pmos_bottom - PMOS_PSD[1], right + PMOS_PSD[0], self.pmos_top + PMOS_PSD[1])
        tap = (STAGE_LEFT - WELL_ENCLOSURE + TAP_ENCLOSURE, right + WELL_ENCLOSURE - TAP_ENCLOSURE)
        box(cell, ACTIV, tap[0], self.tap[0], tap[1], self.tap[1])
        for x in spread(*tap):
            box(cell, CONT, x, (self.tap[0] + self.tap[1] - CONTACT) // 2, x + CONTACT, (self.tap[0] + self.tap[1] + CONTACT) // 2)
        box(cell, METAL1, tap[0], self.pmos_top + TAP_METAL, tap[1], RAIL_STRIP[1])
        box(cell, NWELL, STAGE_LEFT - WELL_ENCLOSURE, self.pmos_bottom - WELL_ENCLOSURE, right + WELL_ENCLOSURE, self.tap[1] + TAP_ENCLOSURE)
        return right, centres, nmos_contacts

    # --------------------------------------------------------------------------
    # Hold NMOS
    # --------------------------------------------------------------------------

    def hold(self, cell, centres, nmos_contacts):
        """RING and NODE3 to VSS under the outer drains, gate ENB. Returns the ENB contact."""
        drain = (STAGE_BOTTOM + HOLD_DRAIN_TOP - HOLD_PAD, STAGE_BOTTOM + HOLD_DRAIN_TOP)
        gate = (drain[0] - CONTACT_INSET - HOLD_LENGTH, drain[0] - CONTACT_INSET)
        source = (gate[0] - CONTACT_INSET - HOLD_PAD, gate[0] - CONTACT_INSET)
        drains = {"RING": centres[1], "NODE3": centres[-2]}
        for net in self.holds:
            x = drains[net]
            box(cell, ACTIV, x - HOLD_PAD // 2, source[0], x + HOLD_PAD // 2, source[1])
            box(cell, ACTIV, x - HOLD_WIDTH // 2, source[1], x + HOLD_WIDTH // 2, drain[0])
            box(cell, ACTIV, x - HOLD_PAD // 2, drain[0], x + HOLD_PAD // 2, drain[1])
            for bottom, top in (source, drain):
                square(cell, CONT, x, (bottom + top) // 2, CONTACT)

            # Source down to the tie, drain strap on down to the drain
            box(cell, METAL1, x - METAL_HALF, TIE[0], x + METAL_HALF, (source[0] + source[1] + CONTACT) // 2 + VIA_ENDCAP)
            box(cell, METAL1, x - STRAP_HALF, (drain[0] + drain[1] - CONTACT) // 2 - VIA_ENDCAP, x + STRAP_HALF, nmos_contacts[0])

        # One gate under the stages, contacted beyond the last source
        enb = (centres[-1] + ENB_X, (gate[0] + gate[1]) // 2)
        box(cell, GATPOLY, drains["RING"] - HOLD_WIDTH // 2 - GATE_ENDCAP, gate[0], enb[0], gate[1])
        square(cell, GATPOLY, enb[0], enb[1], HOLD_PAD)
        square(cell, CONT, enb[0], enb[1], CONTACT)
        square(cell, METAL1, enb[0], enb[1], 2 * ENB_METAL)
        return enb

    # --------------------------------------------------------------------------
    # Whole ring
    # --------------------------------------------------------------------------

    def draw(self, library, top, origin, tie_stop):
        """Draws the ring as its own cell, placed in top at origin. Returns the extent in top.
        The substrate tie runs on to tie_stop, given in top."""
        cell = library.new_cell(f"{TOP}_ring")
        header_right = self.header(cell)
        self.rail_capacitor(cell)
        stage_right, centres, nmos_contacts = self.inverters(cell)
        enb = self.hold(cell, centres, nmos_contacts)

        # Rail strip from the header's drains to the stages' well tap
        box(cell, METAL1, HEADER_LEFT + END_DIFFUSION, RAIL_STRIP[0], stage_right, RAIL_STRIP[1])
        (x0, y0), (x1, y1) = cell.bounding_box()
        extent = [round(value * 1000) for value in (x0, y0, x1, y1)]

        # Substrate tie under the NMOS row, on to the ring
        x, y = origin
        tie_right = tie_stop - x
        box(cell, ACTIV, TIE_LEFT, TIE[0], tie_right, TIE[1])
        box(cell, METAL1, TIE_LEFT, TIE[0], tie_right, TIE[1])
        box(cell, PSD, TIE_LEFT - TIE_PSD, TIE[0] - TIE_PSD, tie_right, TIE[1] + TIE_PSD)
        for left in spread(TIE_LEFT, tie_right):
            box(cell, CONT, left, (TIE[0] + TIE[1] - CONTACT) // 2, left + CONTACT, (TIE[0] + TIE[1] + CONTACT) // 2)

        # Placement and labels in the top cell
        top.add(gdstk.Reference(cell, (x / 1000, y / 1000)))
        label(top, METAL2, "VBP", x + HEADER_LEFT - VBP_REACH // 2, y + VBP_TRACK)
        label(top, METAL1, "ENB", x + enb[0], y + enb[1])
        label(top, METAL1, "RING", x + (centres[3] + centres[4]) // 2, y + (self.join[0] + self.join[1]) // 2)
        label(top, METAL1, "RAIL", x + header_right + END_DIFFUSION, y + (RAIL_STRIP[0] + RAIL_STRIP[1]) // 2)
        return (x + extent[0], y + extent[1], x + extent[2], y + extent[3])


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

    # Parts: the ring above the array, from its n-well top
    array = UnitArray(GROUPS, ROWS)
    units = array.draw(library, top, (0, 0))
    ring = Ring()
    parts = ring.draw(library, top, (0, units[3]), units[2] + RING_GAP)
    extent = (min(units[0], parts[0]), min(units[1], parts[1]), max(units[2], parts[2]), max(units[3], parts[3]))

    # Substrate ring around every part
    substrate_ring(top, extent)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {OUTPUT}")
    print(f"{array.rows} x {array.columns} units in a ring of dummies, {array.dummies()} dummies, "
          f"unit pitch {COLUMN_PITCH / 1000:g} x {ROW_PITCH / 1000:g} um")
    print(f"core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"ring above the array, {(parts[2] - parts[0]) / 1000:.2f} x {(parts[3] - parts[1]) / 1000:.2f} um: "
          f"header, rail capacitor, {len(ring.stages)} stages and {len(ring.holds)} hold NMOS")
    print(array.map())


if __name__ == "__main__":
    main()
