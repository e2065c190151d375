#------------------------------------------------------------------------------
# vdta.py            drawn VDTA core on the kit's PCells
#------------------------------------------------------------------------------
import os

import pya

# ---------------------------------------------------------------------------
# Devices of circuits/vdta.sp
# ---------------------------------------------------------------------------
# The count column holds ng for a MOS and the bend count b for an rppd. Nets
# are drain, gate, source and body for a MOS, both ends and the bulk for an
# rppd.

DEVICES = [
    # name       kind    w       l       count  nets                               group
    ("xp1taili", "pmos", "160u", "2u",   4,     ("tp1i", "pb",   "vdda", "vdda"),  "pmirror"),
    ("xp1tailo", "pmos", "160u", "2u",   4,     ("tp1o", "pb",   "vdda", "vdda"),  "pmirror"),
    ("xp1casti", "pmos", "40u",  "0.5u", 4,     ("sp1i", "vcp",  "tp1i", "vdda"),  "pcas"),
    ("xp1casto", "pmos", "40u",  "0.5u", 4,     ("sp1o", "vcp",  "tp1o", "vdda"),  "pcas"),
    ("xr1p",     "rppd", "1u",   "27u",  0,     ("sp1i", "sp1o", "vssa"),          "r1"),
    ("xp1in",    "pmos", "80u",  "0.5u", 16,    ("dp1",  "p",    "sp1i", "sp1i"),  "fcs1_p"),
    ("xp1out",   "pmos", "80u",  "0.5u", 16,    ("z",    "n",    "sp1o", "sp1o"),  "fcs1_p"),
    ("xn1taili", "nmos", "80u",  "2u",   4,     ("tn1i", "nb",   "vssa", "vssa"),  "nmirror"),
    ("xn1tailo", "nmos", "80u",  "2u",   4,     ("tn1o", "nb",   "vssa", "vssa"),  "nmirror"),
    ("xn1casti", "nmos", "20u",  "0.6u", 2,     ("sn1i", "vcnt", "tn1i", "vssa"),  "ncas1"),
    ("xn1casto", "nmos", "20u",  "0.6u", 2,     ("sn1o", "vcnt", "tn1o", "vssa"),  "ncas1"),
    ("xr1n",     "rppd", "1u",   "27u",  0,     ("sn1i", "sn1o", "vssa"),          "r1"),
    ("xn1in",    "nmos", "60u",  "1u",   4,     ("dn1",  "p",    "sn1i", "vssa"),  "fcs1_n"),
    ("xn1out",   "nmos", "60u",  "1u",   4,     ("z",    "n",    "sn1o", "vssa"),  "fcs1_n"),
    ("xp1cas",   "pmos", "20u",  "0.5u", 4,     ("vssa", "sn1i", "dp1",  "dp1"),   "cas1_p"),
    ("xn1cas",   "nmos", "10u",  "0.6u", 2,     ("vdda", "sp1i", "dn1",  "vssa"),  "cas1_n"),
    ("xp2tailn", "pmos", "80u",  "2u",   2,     ("tp2n", "pb",   "vdda", "vdda"),  "pmirror"),
    ("xp2tailp", "pmos", "80u",  "2u",   2,     ("tp2p", "pb",   "vdda", "vdda"),  "pmirror"),
    ("xp2castn", "pmos", "20u",  "0.5u", 2,     ("sp2n", "vcp",  "tp2n", "vdda"),  "pcas"),
    ("xp2castp", "pmos", "20u",  "0.5u", 2,     ("sp2p", "vcp",  "tp2p", "vdda"),  "pcas"),
    ("xr2p",     "rppd", "1u",   "54u",  0,     ("sp2n", "sp2p", "vssa"),          "r2"),
    ("xp2neg",   "pmos", "40u",  "0.5u", 8,     ("xn",   "z",    "sp2n", "sp2n"),  "fcs2_p"),
    ("xp2pos",   "pmos", "40u",  "0.5u", 8,     ("xp",   "zr",   "sp2p", "sp2p"),  "fcs2_p"),
    ("xn2tailn", "nmos", "40u",  "2u",   2,     ("tn2n", "nb",   "vssa", "vssa"),  "nmirror"),
    ("xn2tailp", "nmos", "40u",  "2u",   2,     ("tn2p", "nb",   "vssa", "vssa"),  "nmirror"),
    ("xn2castn", "nmos", "10u",  "0.6u", 2,     ("sn2n", "vcnt", "tn2n", "vssa"),  "ncas2"),
    ("xn2castp", "nmos", "10u",  "0.6u", 2,     ("sn2p", "vcnt", "tn2p", "vssa"),  "ncas2"),
    ("xr2n",     "rppd", "1u",   "54u",  0,     ("sn2n", "sn2p", "vssa"),          "r2"),
    ("xn2neg",   "nmos", "30u",  "1u",   2,     ("xn",   "z",    "sn2n", "vssa"),  "fcs2_n"),
    ("xn2pos",   "nmos", "30u",  "1u",   2,     ("xp",   "zr",   "sn2p", "vssa"),  "fcs2_n"),
    ("xnref",    "nmos", "240u", "2u",   12,     ("nr",   "nb",   "vssa", "vssa"),  "nmirror"),
    ("xncasr",   "nmos", "240u", "0.6u", 12,     ("nb",   "vcn",  "nr",   "vssa"),  "casr"),
    ("xnres",    "nmos", "320u", "2u",   16,    ("nl",   "nb",   "degen", "vssa"), "nmirror"),
    ("xncasl",   "nmos", "80u",  "0.6u", 2,     ("pb",   "vcn",  "nl",   "vssa"),  "casl"),
    ("xres",     "rppd", "2u",   "71u",  0,     ("degen", "vssa", "vssa"),         "rcore"),
    ("xpref",    "pmos", "80u",  "2u",   2,     ("pb",   "pb",   "vdda", "vdda"),  "pmirror"),
    ("xpmir",    "pmos", "480u", "2u",   12,     ("nb",   "pb",   "vdda", "vdda"),  "pmirror"),
]

# ---------------------------------------------------------------------------
# Groups and floorplan
# ---------------------------------------------------------------------------
# A slot is one PCell of a single device. Slots of a group stand in one row
# segment between end dummies, in the order given, or interleaved about the
# centre when no order is given. A PMOS group whose devices have their own
# wells is split into well islands at every change of body and at its
# centre, each with its own dummies and ties, so that both devices of a pair
# get alike islands. Resistor groups list their bars from the bottom.

GROUPS = {
    # name       fingers  order
    "nmirror":  (1,       None),
    "pmirror":  (1,       None),
    "fcs1_n":   (2,       ("xn1in", "xn1out", "xn1out", "xn1in")),
    "fcs2_n":   (1,       ("xn2neg", "xn2pos", "xn2pos", "xn2neg")),
    "fcs1_p":   (8,       ("xp1in", "xp1out", "xp1out", "xp1in")),
    "fcs2_p":   (4,       ("xp2neg", "xp2pos", "xp2pos", "xp2neg")),
    "cas1_p":   (4,       None),
    "pcas":     (1,       None),
    "ncas1":    (1,       None),
    "ncas2":    (1,       None),
    "cas1_n":   (2,       None),
    "casr":     (2,       None),
    "casl":     (2,       None),
    "r1":       (None,    ("xr1n", "xr1p")),
    "r2":       (None,    ("xr2n", "xr2p")),
    "rcore":    (None,    ("xres",)),
}

# Rows from the bottom, groups from the left. A flipped row is drawn upside
# down, with its gate tracks under the devices, so that the FCS rows share
# their gate nets across one gap and the drain tracks of the NMOS tails face
# their cascodes.
ROWS = [
    # groups                                            flipped
    (["rcore"],                                         False),
    (["nmirror"],                                       True),
    (["ncas1", "r2", "ncas2"],                          False),
    (["fcs1_n", "r1", "fcs2_n", "cas1_n"],              False),
    (["fcs1_p", "fcs2_p"],                              True),
    (["pmirror", "pcas", "casr", "casl", "cas1_p"],     False),
]

# groups centred on a group of another row, where the row leaves room
ALIGN = {
    "fcs1_n": "fcs1_p",
    "fcs2_n": "fcs2_p",
    "r2":     "nmirror",
    "rcore":  "nmirror",
}

# Gate tracks of the row that holds the group, from the devices outward. The
# order of first use would run the short gate tracks of the centre islands
# beside the long ones of the outer islands, which couples filter nodes.
GATE_ORDER = {
    "fcs1_p": ["p", "zr", "n", "z"],
}

# labelled nets, and the filter and source nodes whose trunks are placed first
PORTS     = ["vdda", "vssa", "p", "n", "z", "zr", "xp", "xn", "pb", "nb", "vcn", "vcnt", "vcp"]
PROBED    = ["sp1i", "sp1o", "sn1i", "sn1o", "dp1", "dn1", "sp2n", "sp2p", "sn2n", "sn2p",
             "tp1i", "tp1o", "tn1i", "tn1o", "tp2n", "tp2p", "tn2n", "tn2p",
             "nr", "nl", "degen"]
FILTER    = ["z", "xn", "n", "zr", "xp", "p", "sp1i", "sp1o", "sn1i", "sn1o",
             "sp2n", "sp2p", "sn2n", "sn2p"]
SUBSTRATE = "vssa"
CELL      = "vdta"
OUTPUT    = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..",
                         "build", "gds", "vdta.gds")

# ---------------------------------------------------------------------------
# Drawing rules, in nm
# ---------------------------------------------------------------------------

TRACK_WIDTH  = 300
TRACK_PITCH  = 600
STUB_WIDTH   = 200
POST_WIDTH   = 300
UNIT_GAP     = 320     # Activ to Activ between neighbouring slots
POST_SPACE   = 700     # tie post to the outer Activ of a group
TAP_SPACE    = 700     # tap strip to the nearest track
DEVICE_SPACE = 800     # last source-drain track to the Activ
GATE_PAD     = 300     # Activ edge to the gate contact's centre
GATE_SPACE   = 900     # Activ edge to the first gate track
BAR_GAP      = 1000    # between the frames of stacked rppd bars
GROUP_GAP    = 5000    # post to post beside a well, for NW.b1 and NBL.c
ISLAND_GAP   = 3000    # post to the NWell of the next island, for NBL.d and NW.b1
TWIN_GAP     = 900     # NWell to NWell on one body, for NW.b and TGO.e
PLAIN_GAP    = 2000    # post to post between groups with no well
ROW_GAP      = 1500    # between rows
WELL_ROW_GAP = 4000    # between two rows of PMOS, for NBL.c
LATCH_REACH  = 15000   # Activ to its tap strip, against 20 um in LU.a and LU.b
COLUMN_REACH = 15000   # PMOS Activ to the nearest tap column
COLUMN_SPACE = 1000    # tap column's centre to the Activ beside it
SIDE_REACH   = 500     # side tap column beyond the Activ and the gate contacts
WELL_MARGIN  = 1000    # NWell beyond a PMOS island's posts
WELL_BOTTOM  = 600     # NWell beyond the tap strips
TIE_MARGIN   = 700     # NWell beyond a tap column in thick oxide, for NW.e1
OXIDE_MARGIN = 620     # ThickGateOx beyond the Activ, as the pmosHV PCell draws it

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
}

MODELS = {"pmos": "pmosHV", "nmos": "nmosHV"}


def nanometres(text):
    scale = {"u": 1000, "n": 1}
    return round(float(text[:-1]) * scale[text[-1]])


def microns(value):
    return "%gu" % (value / 1000)


# ---------------------------------------------------------------------------
# Layout and its PCells
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.flip = None

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("PCell %s is not in SG13_dev" % name)
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotation=0):
        trans = pya.Trans(rotation, False, x, y)
        if self.flip:
            trans = self.flip * trans
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if self.flip:
            box = box.transformed(self.flip)
        self.top.shapes(self.layers[layer]).insert(box)

    def height(self, y):
        return self.flip.trans(pya.Point(0, y)).y if self.flip else y

    def via(self, bottom, top, x, y):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top,
                              vn_columns=1, vn_rows=1), x, y)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(pya.Text(text, pya.Trans(x, y)))

    def shapes(self, cell, layer, rotation=0):
        number = self.layout.layer(*LAYERS[layer])
        turn = pya.Trans(rotation, False, 0, 0)
        found = []
        iterator = cell.begin_shapes_rec(number)
        while not iterator.at_end():
            found.append(iterator.shape().bbox().transformed(iterator.trans()).transformed(turn))
            iterator.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))


# ---------------------------------------------------------------------------
# Devices and groups
# ---------------------------------------------------------------------------

class Device:
    def __init__(self, name, kind, width, length, count, nets, group):
        self.name, self.kind, self.group = name, kind, group
        self.width, self.length, self.count = width, length, count
        self.nets = nets
        if kind in MODELS:
            self.drain, self.gate, self.source, self.body = nets
            self.finger = nanometres(width) // count
            if self.finger * count != nanometres(width):
                raise ValueError("%s: w=%s does not split into %d fingers" % (name, width, count))
        else:
            self.body = nets[2]


def centroid_order(devices, fingers):
    # Pairs go out from the centre with every device spread by its share, and
    # a device with an odd slot count keeps its last slot at the centre.
    pairs = {device.name: device.count // fingers // 2 for device in devices}
    total = sum(pairs.values())
    placed = {name: 0 for name in pairs}
    half = []
    for step in range(total):
        lag = {name: pairs[name] * (step + 1) / total - placed[name]
               for name in pairs if placed[name] < pairs[name]}
        name = max(lag, key=lambda key: lag[key])
        placed[name] += 1
        half.append(name)
    middle = [device.name for device in devices if (device.count // fingers) % 2]
    return list(reversed(half)) + middle + half


class Group:
    def __init__(self, name, devices, fingers, order):
        self.name = name
        self.devices = {device.name: device for device in devices}
        kinds = {device.kind for device in devices}
        if len(kinds) != 1:
            raise ValueError("group %s mixes %s" % (name, sorted(kinds)))
        self.kind = kinds.pop()
        self.mos = self.kind in MODELS
        self.fingers = fingers
        self.tall = False
        self.strips = True
        if self.mos:
            self.setup_mos(devices, order)
        else:
            self.setup_resistors(devices, order)

    def setup_mos(self, devices, order):
        shapes = {(device.finger, device.length) for device in devices}
        if len(shapes) != 1:
            raise ValueError("group %s needs one finger width and one length" % self.name)
        self.finger, self.length = shapes.pop()
        self.tall = self.kind == "pmos" and self.finger > 2 * COLUMN_REACH
        self.strips = self.kind == "nmos" or self.tall
        for device in devices:
            if device.count % self.fingers:
                raise ValueError("%s: ng=%d does not fill slots of %d fingers"
                                 % (device.name, device.count, self.fingers))
        self.order = list(order) if order else centroid_order(devices, self.fingers)
        for device in devices:
            slots = self.order.count(device.name)
            if slots * self.fingers != device.count:
                raise ValueError("group %s places %d of the %d fingers of %s"
                                 % (self.name, slots * self.fingers, device.count, device.name))
        if len(self.order) != sum(device.count // self.fingers for device in devices):
            raise ValueError("group %s names a device it does not hold" % self.name)

        # consecutive slots on one body share a well island
        own = len({device.body for device in devices}) > 1
        self.islands = []
        for index, name in enumerate(self.order):
            body = self.devices[name].body
            if self.kind == "nmos" and body != SUBSTRATE:
                raise ValueError("NMOS %s has its body off the substrate" % name)
            centre = own and 2 * index == len(self.order)
            if self.islands and self.islands[-1][0] == body and not centre:
                self.islands[-1][1].append(name)
            else:
                self.islands.append((body, [name]))
        if self.kind == "nmos" and len(self.islands) != 1:
            raise ValueError("group %s splits an NMOS row" % self.name)

        # both devices of a pair in own wells need the same islands
        if own:
            shapes = {}
            for body, names in self.islands:
                shapes.setdefault(names[0], []).append(len(names))
            if len({tuple(sorted(counts)) for counts in shapes.values()}) != 1:
                raise ValueError("group %s gives its devices unlike well islands %s"
                                 % (self.name, shapes))

    def setup_resistors(self, devices, order):
        self.order = list(order)
        if sorted(self.order) != sorted(self.devices) or len(self.order) > 2:
            raise ValueError("resistor group %s must stack one or two of its own bars" % self.name)
        for device in devices:
            if device.body != SUBSTRATE:
                raise ValueError("rppd %s has its bulk off the substrate" % device.name)
        self.islands = [(SUBSTRATE, self.order)]

    def bodies(self):
        return [body for body, names in self.islands]


# ---------------------------------------------------------------------------
# Placement and wiring
# ---------------------------------------------------------------------------
# Each row holds one Metal2 track per net on each side of its devices:
# sources, drains and lower bars' ends below, gates and upper bars' ends
# above. Metal1 strips drop from the fingers and stubs rise from the gate
# contacts, so no two nets cross on one layer. A net with more than one
# track gets Metal3 trunks, placed over its pins where the trunks allow.

class Builder:
    def __init__(self, extents=None):
        self.drawing = Drawing()
        self.targets = {}
        for name, reference in (ALIGN.items() if extents else ()):
            left, right = extents[name]
            self.targets[name] = (sum(extents[reference]) - (right - left)) // 2
        self.extents = {}
        self.devices = {row[0]: Device(*row) for row in DEVICES}
        members = {}
        for device in self.devices.values():
            members.setdefault(device.group, []).append(device)
        placed = [name for names, flipped in ROWS for name in names]
        if sorted(placed) != sorted(GROUPS) or sorted(members) != sorted(GROUPS):
            raise ValueError("ROWS and GROUPS must place every group of DEVICES exactly once")
        self.groups = {name: Group(name, members[name], *GROUPS[name]) for name in GROUPS}
        self.tracks = []        # net, y and the x of every pin
        self.centroids = {}

    def transistor(self, group, fingers):
        cell = self.drawing.pcell(MODELS[group.kind], w=microns(group.finger * fingers),
                                  l=group.length, ng=str(fingers))
        activ = self.drawing.shapes(cell, "Activ")
        strips = [box for box in self.drawing.shapes(cell, "Metal1") if box.bottom == 0]
        poly = self.drawing.shapes(cell, "GatPoly")
        if len(strips) != fingers + 1 or len(poly) != fingers:
            raise ValueError("%s with ng=%d has %d strips and %d gates"
                             % (MODELS[group.kind], fingers, len(strips), len(poly)))
        left = min(box.left for box in activ)
        width = max(box.right for box in activ) - left
        return cell, left, width, strips, poly

    def resistor(self, device):
        cell = self.drawing.pcell("rppd", w=device.width, l=device.length,
                                  b=str(device.count))
        rotation = 1
        frame = cell.bbox().transformed(pya.Trans(rotation, False, 0, 0))
        pads = self.drawing.shapes(cell, "Metal1", rotation)
        if len(pads) != 2:
            raise ValueError("rppd %s has %d pads" % (device.name, len(pads)))
        return cell, rotation, frame, pads

    def group_height(self, group):
        if group.mos:
            return group.finger
        frames = [self.resistor(group.devices[name])[2] for name in group.order]
        return sum(frame.height() for frame in frames) + BAR_GAP * (len(frames) - 1)

    def row_nets(self, groups):
        lower, upper = [], []

        def add(nets, net):
            if net not in nets:
                nets.append(net)

        for group in groups:
            for body in group.bodies():
                add(lower, body)
        for group in groups:
            for level, name in enumerate(group.order):
                device = group.devices[name]
                if group.mos:
                    add(lower, device.source)
                    add(lower, device.drain)
                    add(upper, device.gate)
                else:
                    side = upper if level else lower
                    add(side, device.nets[0])
                    add(side, device.nets[1])
        return lower, upper

    def build(self):
        base, buried = 0, False
        for index, (names, flipped) in enumerate(ROWS):
            groups = [self.groups[name] for name in names]
            strips = any(group.kind == "pmos" and group.strips for group in groups)
            if index:
                base += WELL_ROW_GAP if buried and strips else ROW_GAP
            base = self.draw_row(groups, flipped, base)
            buried = strips

        self.place_trunks()
        self.draw_tracks()
        self.draw_labels()

    def draw_row(self, groups, flipped, base):
        pmos = [group for group in groups if group.kind == "pmos" and group.strips]
        tap_height = 1000 if pmos else 780
        band = tap_height + TAP_SPACE if any(group.strips for group in groups) else TRACK_PITCH
        lower, upper = self.row_nets(groups)
        for group in groups:
            if group.name in GATE_ORDER:
                if sorted(GATE_ORDER[group.name]) != sorted(upper):
                    raise ValueError("GATE_ORDER of %s must list the gate nets %s"
                                     % (group.name, sorted(upper)))
                upper = list(GATE_ORDER[group.name])
        lower_y = [base + band + k * TRACK_PITCH for k in range(len(lower))]
        device_y = lower_y[-1] + DEVICE_SPACE

        heights = {group.name: self.group_height(group) for group in groups}
        top_y = device_y + max(heights.values())
        upper_y = [top_y + GATE_SPACE + k * TRACK_PITCH for k in range(len(upper))]
        tap_y = (upper_y[-1] if upper_y else top_y) + TAP_SPACE
        double = {group.name: group.tall
                  or device_y + heights[group.name] - (base + tap_height) > LATCH_REACH
                  for group in groups}
        # LU.b holds every part of an NMOS finger within reach of a substrate
        # tie. A short NMOS group in a tall row leaves its fingers' upper half
        # out of both strips' reach, the upper strip standing over the row's
        # gate tracks, so it takes a ptap column at each end.
        bottom_reach = base + tap_height + LATCH_REACH
        top_reach = tap_y - LATCH_REACH
        sided = {group.name: group.kind == "nmos" and double[group.name]
                 and top_reach > bottom_reach
                 and device_y < top_reach and device_y + heights[group.name] > bottom_reach
                 for group in groups}
        row_top = tap_y + tap_height if any(double.values()) else tap_y - TAP_SPACE + TRACK_PITCH

        track = {}
        for net, y in zip(lower, lower_y):
            track[("lower", net)] = y
        for net, y in zip(upper, upper_y):
            track[("upper", net)] = y
        pins = {key: [] for key in track}

        if flipped:
            self.drawing.flip = pya.Trans(0, True, 0, base + row_top)
        x, previous = 0, None
        for group in groups:
            if previous:
                wells = "pmos" in (previous.kind, group.kind)
                x = self.extents[previous.name][1] + (GROUP_GAP if wells else PLAIN_GAP)
            x = max(x, self.targets.get(group.name, x))
            previous = group
            if group.mos:
                spans = self.draw_mos_group(group, x, device_y, track, pins, sided[group.name])
            else:
                spans = self.draw_resistor_group(group, x, device_y, track, pins)
            for left, right, body, columns in spans:
                self.draw_ties(group, body, left, right, columns, double[group.name], base, tap_y,
                               tap_height, track, pins)
            self.extents[group.name] = (spans[0][0], spans[-1][1])

        for (side, net), y in track.items():
            self.tracks.append((net, self.drawing.height(y), pins[(side, net)]))
        self.drawing.flip = None
        return row_top

    def column_splits(self, group, count):
        # Slots after which a tall island takes another tap column, spread
        # evenly and symmetric about the centre, so that no span between
        # columns is wider than twice their reach.
        cell, activ_left, width, strips, poly = self.transistor(group, group.fingers)
        pitch = width + UNIT_GAP
        parts = 2
        while (-(-count // parts) + 1) * pitch + 2 * COLUMN_SPACE > 2 * COLUMN_REACH:
            parts += 1
        if parts == 2 and count % 2:
            return ()
        return tuple(round(count * part / parts) for part in range(1, parts))

    def draw_mos_group(self, group, x, device_y, track, pins, sided=False):
        drawing = self.drawing
        gate_pad = device_y + group.finger + GATE_PAD
        group.top = device_y + group.finger
        centre = (len(group.order) - 1) / 2
        spans, middles, edges = [], {}, []
        slot = 0

        # Every PMOS island is tied by tap columns at its ends. LU.a allows
        # 20 um to a tie, which the middle of a tall finger would exceed from
        # strips alone, so a tall island adds columns between its slots. Short
        # islands of a split group keep only the column toward the nearer end
        # of the group, which brings the two islands at the centre close
        # together. Where an island has no column, its well and oxide end
        # where the PCell's own do.
        tall = group.tall
        space = COLUMN_SPACE if group.kind == "pmos" or sided else POST_SPACE
        islands = group.islands
        if group.strips or len(islands) == 1:
            sides = [(True, True)] * len(islands)
        else:
            sides = [(2 * number < len(islands), 2 * number >= len(islands))
                     for number in range(len(islands))]

        for number, (body, names) in enumerate(islands):
            ends = sides[number]
            left = x
            cursor = x + (space if ends[0] else OXIDE_MARGIN)
            start = cursor
            inner = []
            splits = self.column_splits(group, len(names)) if tall else ()
            for index, name in enumerate(["dummy"] + names + ["dummy"]):
                if index - 1 in splits:
                    inner.append(cursor - UNIT_GAP + space)
                    cursor += 2 * space - UNIT_GAP
                fingers = 1 if name == "dummy" else group.fingers
                cell, activ_left, width, strips, poly = self.transistor(group, fingers)
                origin = cursor - activ_left
                drawing.place(cell, origin, device_y)
                edges += [cursor, cursor + width]
                cursor += width + UNIT_GAP
                strip_x = [(origin + box.left, origin + box.right) for box in strips]
                gate_x = [origin + (box.left + box.right) // 2 for box in poly]

                # gate contacts on the poly above the Activ
                for box, centre_x in zip(poly, gate_x):
                    drawing.box("GatPoly", origin + box.left, device_y + group.finger,
                                origin + box.right, gate_pad + 150)
                    drawing.via("GatPoly", "Metal1", centre_x, gate_pad)

                if name == "dummy":
                    for strip in strip_x:
                        drawing.box("Metal1", strip[0], device_y + group.finger, strip[1], gate_pad)
                        self.strip_down(strip, device_y, track[("lower", body)])
                        pins[("lower", body)].append((strip[0] + strip[1]) // 2)
                    drawing.box("Metal1", strip_x[0][0], gate_pad - 130, strip_x[-1][1],
                                gate_pad + 130)
                    continue

                device = self.devices[name]
                middles.setdefault(name, []).append(cursor - UNIT_GAP - width // 2)

                # an odd slot right of the centre is mirrored, so drains face out alike
                nets = [device.source if k % 2 == 0 else device.drain
                        for k in range(fingers + 1)]
                if fingers % 2 and slot > centre:
                    nets.reverse()
                slot += 1
                for strip, net in zip(strip_x, nets):
                    self.strip_down(strip, device_y, track[("lower", net)])
                    pins[("lower", net)].append((strip[0] + strip[1]) // 2)

                gate_y = track[("upper", device.gate)]
                for centre_x in gate_x:
                    drawing.box("Metal1", centre_x - STUB_WIDTH // 2, gate_pad,
                                centre_x + STUB_WIDTH // 2, gate_y)
                    drawing.via("Metal1", "Metal2", centre_x, gate_y)
                    pins[("upper", device.gate)].append(centre_x)

            right = cursor - UNIT_GAP + (space if ends[1] else OXIDE_MARGIN)
            if tall and max(b - a for a, b in zip([left] + inner, inner + [right])) \
                    > 2 * COLUMN_REACH:
                raise ValueError("island of %s in group %s is too wide for its tap columns"
                                 % (body, group.name))
            columns = None
            if tall:
                columns = [left] + inner + [right]
            elif sided:
                columns = [left, right]
                if (right - left) // 2 > LATCH_REACH:
                    raise ValueError("group %s is too wide for its ptap columns" % group.name)
            elif not group.strips:
                columns = [post for post, end in zip((left, right), ends) if end]
                if max(min(abs(edge - post) for post in columns)
                       for edge in (start, cursor - UNIT_GAP)) > LATCH_REACH:
                    raise ValueError("island of %s in group %s is too wide for its tap column"
                                     % (body, group.name))
            spans.append((left, right, body, columns))
            following = sides[number + 1][0] if number + 1 < len(islands) else True
            if ends[1] and following:
                x = right + GROUP_GAP
            elif ends[1] or following or islands[number + 1][0] != body:
                x = right + ISLAND_GAP
            else:
                x = right + TWIN_GAP

        if group.strips:
            drawing.box("ThickGateOx", min(edges) - OXIDE_MARGIN, device_y - OXIDE_MARGIN,
                        max(edges) + OXIDE_MARGIN, gate_pad + OXIDE_MARGIN)
        else:
            # side tap columns stand inside the oxide, clear of its edge (TGO.a)
            reach = 500 + OXIDE_MARGIN
            for left, right, body, columns in spans:
                drawing.box("ThickGateOx", left - (reach if left in columns else 0),
                            device_y - SIDE_REACH - OXIDE_MARGIN,
                            right + (reach if right in columns else 0),
                            gate_pad + SIDE_REACH + OXIDE_MARGIN)
        middle = (min(edges) + max(edges)) / 2
        for name, positions in middles.items():
            self.centroids[name] = sum(positions) / len(positions) - middle
        return spans

    def strip_down(self, strip, device_y, track_y):
        self.drawing.box("Metal1", strip[0], track_y, strip[1], device_y)
        self.drawing.via("Metal1", "Metal2", (strip[0] + strip[1]) // 2, track_y)

    def draw_resistor_group(self, group, x, device_y, track, pins):
        # The lower bar's pads drop to the tracks below the row and the upper
        # bar's rise to those above, so the two bars can lie side by side.
        drawing = self.drawing
        bottom = device_y
        right = x
        for level, name in enumerate(group.order):
            device = group.devices[name]
            cell, rotation, frame, pads = self.resistor(device)
            origin_x = x + POST_SPACE - frame.left
            origin_y = bottom - frame.bottom
            drawing.place(cell, origin_x, origin_y, rotation)
            side = "upper" if level else "lower"
            for pad, net in zip(pads, device.nets[:2]):
                centre = origin_x + (pad.left + pad.right) // 2
                if level:
                    drawing.box("Metal1", centre - STUB_WIDTH // 2, origin_y + pad.top - 150,
                                centre + STUB_WIDTH // 2, track[(side, net)])
                else:
                    drawing.box("Metal1", centre - STUB_WIDTH // 2, track[(side, net)],
                                centre + STUB_WIDTH // 2, origin_y + pad.bottom + 150)
                drawing.via("Metal1", "Metal2", centre, track[(side, net)])
                pins[(side, net)].append(centre)
            self.centroids[name] = 0.0
            right = max(right, origin_x + frame.right + POST_SPACE)
            bottom += frame.height() + BAR_GAP
        group.top = bottom - BAR_GAP
        return [(x, right, SUBSTRATE, None)]

    def draw_ties(self, group, body, left, right, columns, double, base, tap_y, tap_height,
                  track, pins):
        # A tap strip runs under the island and a post at each end joins it to
        # the body track. A tall group gets a second strip over its gate
        # tracks, reached by the same posts, to keep LU.a and LU.b. Where the
        # posts are tap columns (columns is a list), they run up to that strip.
        drawing = self.drawing
        well = group.kind == "pmos"
        body_y = track[("lower", body)]
        if not group.strips:
            self.draw_side_taps(group, body, left, right, columns, body_y, pins)
            return
        start, end = left - POST_WIDTH, right + POST_WIDTH
        tap = drawing.pcell("ntap1" if well else "ptap1", w=microns(end - start),
                            l="1u" if well else "0.78u")
        summit = group.top + GATE_PAD + OXIDE_MARGIN
        drawing.place(tap, start, base)
        if double:
            drawing.place(tap, start, tap_y)
            summit = tap_y + tap_height
        if columns is not None and well:
            # The columns stop short of the strips and plain Activ bridges the
            # gap, because overlapping tap PCells merge their contacts into
            # bars (CntB.b2) and abutting ones can bring contacts too close.
            column = drawing.pcell("ntap1", w="1u", l=microns(tap_y - base - tap_height - 400))
            for post in columns:
                drawing.place(column, post - 500, base + tap_height + 200)
                drawing.box("Activ", post - 500, base, post + 500, summit)
                drawing.box("Metal1", post - 420, base + 30, post + 420, summit - 30)
                drawing.via("Metal1", "Metal2", post, body_y)
                pins[("lower", body)].append(post)
        elif columns is not None:
            # Plain Activ would be n+, so a ptap column stands apart from the
            # strips, at least 0.5 um clear of each (Act.b), and Metal1 joins them.
            # It is 1 um wide, so its edge stands 0.5 um from the group's Activ.
            column = drawing.pcell("ptap1", w="1u", l=microns(tap_y - base - tap_height - 1000))
            for post in columns:
                drawing.place(column, post - 500, base + tap_height + 500)
                drawing.box("Metal1", post - 420, base + 100, post + 420, summit - 100)
                drawing.via("Metal1", "Metal2", post, body_y)
                pins[("lower", body)].append(post)
        else:
            for post in (left, right):
                drawing.box("Metal1", post - POST_WIDTH // 2, base + 100, post + POST_WIDTH // 2,
                            summit - 100 if double else body_y)
                drawing.via("Metal1", "Metal2", post, body_y)
                pins[("lower", body)].append(post)
        if well:
            drawing.box("NWell", left - WELL_MARGIN, base - WELL_BOTTOM,
                        right + WELL_MARGIN, summit + WELL_BOTTOM)

    def draw_side_taps(self, group, body, left, right, columns, body_y, pins):
        # A short PMOS island is tied by a tap column at one end or both and has
        # no strip under its tracks, so its well, whose junction to the substrate
        # loads the island's source, covers the devices alone.
        drawing = self.drawing
        bottom = group.top - group.finger - SIDE_REACH
        top = group.top + GATE_PAD + SIDE_REACH
        column = drawing.pcell("ntap1", w="1u", l=microns(top - bottom))
        for post in columns:
            drawing.place(column, post - 500, bottom)
            drawing.box("Metal1", post - POST_WIDTH // 2, body_y, post + POST_WIDTH // 2,
                        bottom + 400)
            drawing.via("Metal1", "Metal2", post, body_y)
            pins[("lower", body)].append(post)
        reach = 500 + TIE_MARGIN
        drawing.box("NWell", left - (reach if left in columns else 0), bottom - TIE_MARGIN,
                    right + (reach if right in columns else 0), top + TIE_MARGIN)

    def place_trunks(self):
        # The tracks of a net are gathered into clusters whose pins overlap in
        # x, one trunk each, and neighbouring clusters are joined by
        # stretching whichever track needs the least. Filter nodes go first.
        self.trunks = []        # net, x and the tracks it joins
        taken = []
        nets = sorted({net for net, y, xs in self.tracks if xs},
                      key=lambda net: (net not in FILTER, net))
        for net in nets:
            members = [index for index, (net_of, y, xs) in enumerate(self.tracks)
                       if net_of == net and xs]
            if len(members) < 2:
                continue
            members.sort(key=lambda index: min(self.tracks[index][2]))
            clusters = []
            for index in members:
                low, high = min(self.tracks[index][2]), max(self.tracks[index][2])
                if clusters and low <= clusters[-1][1]:
                    clusters[-1][0] = max(clusters[-1][0], low)
                    clusters[-1][1] = min(clusters[-1][1], high)
                    clusters[-1][2].append(index)
                else:
                    clusters.append([low, high, [index]])
            points = [[(low + high) // 2, indices] for low, high, indices in clusters]

            for first, second in zip(points, points[1:]):
                options = [(self.stretch(index, second[0]), index, second) for index in first[1]]
                options += [(self.stretch(index, first[0]), index, first) for index in second[1]]
                cost, index, point = min(options, key=lambda option: option[0])
                point[1].append(index)

            for wanted, indices in points:
                if len(indices) < 2:
                    continue
                bottom = min(self.tracks[index][1] for index in indices)
                top = max(self.tracks[index][1] for index in indices)
                for step in range(1000):
                    x = wanted + (step + 1) // 2 * TRACK_PITCH * (1 if step % 2 else -1)
                    if not any(abs(x - other) < TRACK_PITCH and lower <= top + TRACK_PITCH
                               and bottom <= upper + TRACK_PITCH
                               for other, lower, upper in taken):
                        break
                else:
                    raise RuntimeError("no room for a trunk of %s" % net)
                taken.append((x, bottom, top))
                self.trunks.append((net, x, indices))
                self.drawing.box("Metal3", x - TRACK_WIDTH // 2, bottom - TRACK_WIDTH // 2,
                                 x + TRACK_WIDTH // 2, top + TRACK_WIDTH // 2)

    def stretch(self, index, x):
        xs = self.tracks[index][2]
        return max(0, x - max(xs)) + max(0, min(xs) - x)

    def draw_tracks(self):
        for index, (net, y, xs) in enumerate(self.tracks):
            if not xs:
                continue
            reach = list(xs)
            for net_of, x, indices in self.trunks:
                if index in indices:
                    reach.append(x)
                    self.drawing.via("Metal2", "Metal3", x, y)
            self.drawing.box("Metal2", min(reach) - TRACK_WIDTH, y - TRACK_WIDTH // 2,
                             max(reach) + TRACK_WIDTH, y + TRACK_WIDTH // 2)

    def draw_labels(self):
        for net in PORTS + PROBED:
            spots = [(y, min(xs)) for net_of, y, xs in self.tracks if net_of == net and xs]
            trunks = [(x, indices) for net_of, x, indices in self.trunks if net_of == net]
            if not spots:
                raise ValueError("net %s has no wire to label" % net)
            if trunks:
                x, indices = trunks[0]
                self.drawing.label("Metal3.text", net, x,
                                   min(self.tracks[index][1] for index in indices))
            else:
                y, x = spots[0]
                self.drawing.label("Metal2.text", net, x, y)

    def report(self):
        frame = self.drawing.top.bbox()
        print("vdta: %.2f um x %.2f um" % (frame.width() / 1000, frame.height() / 1000))
        for name in sorted(self.centroids):
            offset = self.centroids[name]
            if abs(offset) > 1:
                print("vdta: %s sits %.3f um off its group's centre" % (name, offset / 1000))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# A first pass finds every group's width and place, and the second
# centres the aligned groups on theirs.
draft = Builder()
draft.build()
builder = Builder(draft.extents)
builder.build()
builder.report()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
builder.drawing.layout.write(OUTPUT)
print("vdta: wrote %s" % os.path.relpath(OUTPUT))
