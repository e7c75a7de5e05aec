# ------------------------------------------------------------------------------
# canstack/mirror.py
# Common-centroid current mirror with dummies
# ------------------------------------------------------------------------------

from canstack import draw, kit, spice
from canstack.fingers import FingerArray
from canstack.rings import Ring

BRANCHES_MIN = 2
BRANCHES_MAX = 4
LETTERS      = "RSTU"
DUMMY_LETTER = "Z"

# ------------------------------------------------------------------------------
# Layout constants (um)
# ------------------------------------------------------------------------------

ROW_GAP      = 1.20   # gate buses to the implants of the next row
RING_MARGIN  = 0.80   # drawn shapes to the ring's inner edge
RING_WIDTH   = 1.00
STRAP_WIDTH  = 0.60   # Metal3 straps between the rows


def centroid_rows(ratios):
    """Two rows of unit groups whose every device has its centroid at the middle.

    Each half row holds RATIOS[i] units of device i, spread evenly. The first
    row is the half and its mirror image, the second the mirror image and the
    half, so both rows are palindromes and each device has as many units in
    one as in the other (ABBA over BAAB for 1:1).
    """
    total = sum(ratios)
    half = []
    placed = [0] * len(ratios)
    for step in range(total):
        # device furthest behind its share of the half row so far
        lag = [(step + 1) * ratio / total - count for ratio, count in zip(ratios, placed)]
        index = max(range(len(ratios)), key=lambda k: (round(lag[k], 9), -k))
        half.append(index)
        placed[index] += 1
    return [half + half[::-1], half[::-1] + half]


class Mirror:
    """Mirror of one polarity: two matched rows with end dummies, a dummy row above and below, a ring around.

    BRANCHES lists (drain net, ratio), the diode-connected reference first,
    whose drain is the common gate.
    """

    def __init__(self, name, device, finger_width, length, fingers, branches):
        if device not in ("nmos", "nmosHV", "pmos", "pmosHV"):
            raise ValueError(f"unknown device {device!r}")
        if not BRANCHES_MIN <= len(branches) <= BRANCHES_MAX:
            raise ValueError(f"a mirror has {BRANCHES_MIN} to {BRANCHES_MAX} branches, not {len(branches)}")
        nets = [net for net, _ in branches]
        ratios = [ratio for _, ratio in branches]
        if any(not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1 for ratio in ratios):
            raise ValueError(f"ratios must be whole numbers of 1 or more, not {ratios}")
        self.p_type = device.startswith("p")
        self.rail = "VDD" if self.p_type else "VSS"
        if len(set(nets)) != len(nets) or self.rail in nets or not all(nets):
            raise ValueError(f"branch nets {nets} must be named, distinct and not {self.rail}")
        self.name = name
        self.device = device
        self.gate = nets[0]
        self.branches = list(zip(LETTERS, nets, ratios))
        self.ports = nets + [self.rail]
        self.rows = []
        group_nets = {letter: (self.gate, net, self.rail) for letter, net, _ in self.branches}
        for order in centroid_rows(ratios):
            pattern = "".join(LETTERS[index] for index in order)
            self.rows.append(FingerArray(device, finger_width, length, fingers, pattern, group_nets,
                                         bulk=self.rail, dummies=1, dummy_net=self.rail,
                                         band_order=[self.rail] + nets))
        width = len(self.rows[0].sequence)
        self.dummy_row = FingerArray(device, finger_width, length, fingers, DUMMY_LETTER * width,
                                     {DUMMY_LETTER: (self.rail, self.rail, self.rail)}, bulk=self.rail)
        self.ring = None

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def netlist(self):
        """One device per branch, finger by finger as m; dummies are left out."""
        row = self.rows[0]
        per_finger = {key: value / row.fingers for key, value in row.diffusion().items()}
        prefix = "MP" if self.p_type else "MN"
        lines = []
        for letter, net, _ in self.branches:
            count = sum(array.letters.count(letter) for array in self.rows) * row.fingers
            lines.append(spice.mos(f"{prefix}{net}", net, self.gate, self.rail, self.rail, self.device,
                                   row.finger_width, row.length, 1, count, per_finger))
        return spice.subcircuit(self.name, self.ports, lines)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        width = self.dummy_row.width()
        span = (-0.5, width + 0.5)

        placed = []
        y = 0.0
        for array in [self.dummy_row] + self.rows + [self.dummy_row]:
            geometry = array.place(cell, y=y, x=0.0, band_span=span)
            placed.append(geometry)
            y = draw.snap(geometry["top"] + ROW_GAP + 0.62)

        inner = (span[0] - RING_MARGIN, placed[0]["bottom"] - RING_MARGIN,
                 span[1] + RING_MARGIN, placed[-1]["top"] + RING_MARGIN)
        inner = tuple(draw.snap(v) for v in inner)
        self.ring = Ring("n" if self.p_type else "p", inner, RING_WIDTH, net=self.rail)
        self.ring.place(cell)

        self._rail_ties(cell, placed)
        self._straps(cell, placed[1:-1], span)

        x_label = span[0] + 0.3
        first = placed[1]
        for net in self.ports:
            y0, y1 = first["bands"][net]
            draw.label(cell, "Metal2", net, x_label, draw.snap((y0 + y1) / 2))
        self.geometry = {"rows": placed, "ring": self.ring.outer}
        return cell

    def _rail_ties(self, cell, placed):
        """Every rail band and dummy gate bus runs out over the ring and drops onto it."""
        for geometry in placed:
            self.ring.tie(cell, *geometry["bands"][self.rail])
            if self.rail in geometry["buses"]:
                self.ring.tie(cell, *geometry["buses"][self.rail])

    def _straps(self, cell, rows, span):
        """Metal3 straps joining each branch's bands, and the gate bus to the reference drain.

        The straps of the left half are mirrored in the right half, so every
        branch sees the same wiring.
        """
        nets = [net for _, net, _ in self.branches]
        margin = kit.rule("V1_c1")
        pitch = STRAP_WIDTH + 2 * kit.rule("Mn_e")
        left = span[0] + 1.0
        right = span[1] - 1.0
        for index, net in enumerate(nets):
            for centre in (left + index * pitch + STRAP_WIDTH / 2, right - index * pitch - STRAP_WIDTH / 2):
                centre = draw.snap(centre)
                x0, x1 = centre - STRAP_WIDTH / 2, centre + STRAP_WIDTH / 2
                stops = [row["bands"][net] for row in rows]
                if net == self.gate:
                    stops += [row["buses"][net] for row in rows]
                bottom = min(y0 for y0, _ in stops)
                top = max(y1 for _, y1 in stops)
                draw.rect(cell, "Metal3", x0, bottom, x1, top)
                for y0, y1 in stops:
                    draw.cut_array(cell, "Via2", x0, y0, x1, y1, margin=margin)
