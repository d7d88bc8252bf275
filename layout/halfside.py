"""Drawn half side of tiarect, from the SG13G2 PCells."""
import collections
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal3.pin": (30, 2),
}

# wiring pitch
TRACK = 0.8
WIRE = 0.3
PAD = 0.4
VIA = 0.19
CHANNEL_MARGIN = 0.6
CHANNEL_MIN = 3.4
CAP_MARGIN = 2.6

# spacing between neighbours in a row
GAP_SAME_WELL = 0.6
GAP_OTHER_WELL = 3.5
GAP_CAP = 2.0
GAP_RES = 1.5
TAP_SPAN = 12.0
SPLIT_GAP = 6.0
WELL_MARGIN = 1.3
QUIET_GAP = 2.0


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def stack(self, x, y, bottom, top):
        """Via stack at one point from metal level bottom to metal level top (1..4)."""
        for level in range(bottom, top):
            self.square("Via%d" % level, x, y, VIA)
            if level > bottom:
                self.square("Metal%d" % level, x, y, PAD)


class Recorder(Canvas):
    """Shapes of one row drawn at y = 0, replayed once the row's height in the stack is known."""

    def __init__(self, canvas):
        self.layout = canvas.layout
        self.items = []

    def box(self, layer, x1, y1, x2, y2):
        self.items.append((layer, x1, y1, x2, y2))

    def place(self, cell, x, y):
        self.items.append((cell, x, y))

    def replay(self, canvas, dy):
        for item in self.items:
            if isinstance(item[0], str):
                layer, x1, y1, x2, y2 = item
                canvas.box(layer, x1, y1 + dy, x2, y2 + dy)
            else:
                cell, x, y = item
                canvas.place(cell, x, y + dy)


class Pin:
    """A device terminal and the stub that takes it to its net's track."""

    def __init__(self, net, x, y, stub):
        self.net = net
        self.x = x
        self.y = y
        self.stub = stub  # M2 down, M4 up, M5 or TM1 up from a MIM plate

    @property
    def up(self):
        return self.stub != "M2"


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.dbbox() for shape in cell.shapes(index).each()]


class Device:
    well = None

    def __init__(self, name, nets):
        self.name = name
        self.nets = nets
        self.pins = []
        self.x = 0.0


class Mos(Device):
    def __init__(self, name, kind, nets, w, l, ng=1):
        super().__init__(name, nets.split())
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        self.well = "sub" if kind == "n" else self.nets[3]

    def make(self, canvas):
        pcell = "nmosHV" if self.kind == "n" else "pmosHV"
        self.cell = canvas.layout.create_cell(pcell, "SG13_dev", {
            "w": "%gu" % self.w, "l": "%gu" % self.l, "ng": "%d" % self.ng})
        self.height = self.w / self.ng
        bbox = self.cell.dbbox()
        self.left, self.right = bbox.left, bbox.right
        self.bottom, self.top = bbox.bottom, max(bbox.top, self.height + 0.6)

    def draw(self, canvas, x, y):
        canvas.place(self.cell, x, y)
        drain, gate, source = self.nets[:3]
        ws = self.height
        strips = sorted(b for b in shapes_of(canvas.layout, self.cell, "Metal1") if b.top > 0.5 * ws)
        fingers = sorted(shapes_of(canvas.layout, self.cell, "GatPoly"), key=lambda b: b.left)

        # source and drain strips, alternating
        for i, strip in enumerate(strips):
            cx = x + strip.center().x
            canvas.box("Metal1", cx - 0.15, y, cx + 0.15, y + 0.3)
            canvas.square("Via1", cx, y + 0.15, VIA)
            self.pins.append(Pin(source if i % 2 == 0 else drain, cx, y + 0.15, "M2"))

        # gate bar and contacts above the channel
        gx1 = x + fingers[0].left
        gx2 = x + fingers[-1].right
        canvas.box("GatPoly", gx1, y + ws + 0.12, gx2, y + ws + 0.5)
        for finger in fingers:
            canvas.square("Cont", x + finger.center().x, y + ws + 0.34, 0.16)
        gx = 0.5 * (gx1 + gx2)
        mx1 = min(x + fingers[0].center().x - 0.13, gx - 0.25)
        mx2 = max(x + fingers[-1].center().x + 0.13, gx + 0.25)
        canvas.box("Metal1", mx1, y + ws + 0.23, mx2, y + ws + 0.47)
        canvas.square("Metal2", gx, y + ws + 0.35, PAD)
        canvas.stack(gx, y + ws + 0.35, 1, 4)
        self.pins.append(Pin(gate, gx, y + ws + 0.35, "M4"))


class Tap(Device):
    def __init__(self, kind, net):
        super().__init__("tap", [net])
        self.kind = kind
        self.well = "sub" if kind == "p" else net

    def make(self, canvas):
        pcell = "ptap1" if self.kind == "p" else "ntap1"
        self.cell = canvas.layout.create_cell(pcell, "SG13_dev", {"w": "1u", "l": "1u"})
        bbox = self.cell.dbbox()
        self.left, self.right, self.bottom, self.top = bbox.left, bbox.right, bbox.bottom, bbox.top
        if self.kind == "n":
            # The kit grows a buried layer from any well wider than 3 um, 1 um inside its edge.
            # Keep the tap's own nBuLay inside that, or their union leaves slivers (NBL.a).
            self.left, self.right, self.bottom, self.top = -0.62, 1.0 + WELL_MARGIN, -WELL_MARGIN, 1.0 + WELL_MARGIN

    def draw(self, canvas, x, y):
        canvas.place(self.cell, x, y)
        canvas.square("Via1", x + 0.5, y + 0.25, VIA)
        self.pins.append(Pin(self.nets[0], x + 0.5, y + 0.25, "M2"))


class Cap(Device):
    def __init__(self, name, nets, w, l):
        super().__init__(name, nets.split())
        self.w, self.l = w, l

    def make(self, canvas):
        self.cell = canvas.layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % self.w, "l": "%gu" % self.l})
        bbox = self.cell.dbbox()
        self.left, self.right, self.bottom, self.top = bbox.left, bbox.right, bbox.bottom, bbox.top

    def draw(self, canvas, x, y):
        canvas.place(self.cell, x, y)
        plate, bottom = self.nets
        # The top plate leaves on a TopMetal1 strap over the whole plate, since the kit's plate
        # of a small cap is narrower than TopMetal1 may be.
        self.pins.append(Pin(bottom, x - 0.4, y + self.l + 0.4, "M5"))
        self.pins.append(Pin(plate, x + 0.5 * self.w, y + 0.1, "TM1"))


class Res(Device):
    def __init__(self, name, nets, w, l, bends=0):
        super().__init__(name, nets.split())
        self.w, self.l, self.bends = w, l, bends

    def make(self, canvas):
        # Magic counts each bend as 2 w + ps of length, so the stripes are shortened to match.
        stripe = round((self.l - (2 * self.w + 0.18) * self.bends) / (self.bends + 1), 2)
        self.cell = canvas.layout.create_cell("rppd", "SG13_dev", {
            "w": "%gu" % self.w, "l": "%gu" % stripe, "b": "%d" % self.bends, "ps": "0.18u"})
        bbox = self.cell.dbbox()
        self.left, self.right, self.bottom, self.top = bbox.left, bbox.right, bbox.bottom, bbox.top

    def draw(self, canvas, x, y):
        canvas.place(self.cell, x, y)
        pads = sorted(shapes_of(canvas.layout, self.cell, "Metal1"), key=lambda b: (b.left, b.bottom))
        middle = 0.5 * (self.bottom + self.top)
        ends = [b for b in pads if b.height() < 0.5]
        for net, pad in zip(self.nets[:2], ends):
            cx, cy = x + pad.center().x, y + pad.center().y
            canvas.square("Via1", cx, cy, VIA)
            if cy < y + middle:
                self.pins.append(Pin(net, cx, cy, "M2"))
            else:
                canvas.square("Metal2", cx, cy, PAD)
                canvas.stack(cx, cy, 2, 4)
                self.pins.append(Pin(net, cx, cy, "M4"))


def body_tap(device, canvas):
    tap = Tap("p", "VSS") if device.kind == "n" else Tap("n", device.well)
    tap.make(canvas)
    return tap


def nmos(name, nets, w, l, ng=1):
    return Mos(name, "n", nets, w, l, ng)


def pmos(name, nets, w, l, ng=1):
    return Mos(name, "p", nets, w, l, ng)


def dummy(kind, net, w, l):
    """A shorted unit at the end of a matched array (LVS drops it)."""
    return Mos("dummy", kind, " ".join([net] * 4), w, l)


class Split(Device):
    """Start of a row's right-hand column, aligned over all rows."""

    def __init__(self):
        super().__init__("split", [])
        self.at = 0.0


class Space(Device):
    """Empty width in a row."""

    def __init__(self, width):
        super().__init__("space", [])
        self.width = width


class Meet(Device):
    """Devices after markers of one key start at the same x in every row that has one."""

    def __init__(self, key):
        super().__init__("meet", [])
        self.key = key
        self.at = 0.0


def spacing(previous, device):
    kinds = (type(previous), type(device))
    if Cap in kinds:
        return GAP_CAP
    if Res in kinds:
        return GAP_RES
    return GAP_SAME_WELL if previous.well == device.well else GAP_OTHER_WELL


class Row:
    def __init__(self, *groups):
        self.devices = [device for group in groups for device in group]
        self.made = False

    def arrange(self, canvas):
        """Set x of every device left to right, adding body taps beside the transistors."""
        if not self.made:
            for device in self.devices:
                if not isinstance(device, (Split, Space, Meet)):
                    device.make(canvas)
            self.made = True
        placed = []
        x = 0.0
        last_tap = 0.0
        self.split = None
        for i, device in enumerate(self.devices):
            if isinstance(device, Split):
                self.split = x
                x = max(x + GAP_OTHER_WELL, device.at) if placed else device.at
                last_tap = x
                placed.append(None)
                continue
            if isinstance(device, (Space, Meet)):
                if isinstance(device, Space):
                    x += device.width
                else:
                    x = max(x + GAP_OTHER_WELL, device.at)
                    device.natural = x
                last_tap = x
                placed.append(None)
                continue
            if isinstance(device, Mos) and (not placed or placed[-1] is None or placed[-1].well != device.well):
                # a tap on each side of a run keeps every diffusion within 20 um of one (LU.a, LU.b)
                if placed and placed[-1] is not None:
                    x += spacing(placed[-1], device)
                tap = body_tap(device, canvas)
                tap.x = x - tap.left
                x = tap.x + tap.right + GAP_SAME_WELL
                placed.append(tap)
                last_tap = x
            elif placed and placed[-1] is not None:
                x += spacing(placed[-1], device)
            device.x = x - device.left
            x = device.x + device.right
            placed.append(device)
            if not isinstance(device, Mos):
                continue
            following = self.devices[i + 1] if i + 1 < len(self.devices) else None
            if (following is None or isinstance(following, (Split, Space, Meet))
                    or following.well != device.well or x - last_tap > TAP_SPAN):
                tap = body_tap(device, canvas)
                x += GAP_SAME_WELL
                tap.x = x - tap.left
                x = tap.x + tap.right
                placed.append(tap)
                last_tap = x
        self.groups = []
        for device in placed:
            if isinstance(device, (Mos, Tap)):
                if not self.groups or self.groups[-1][-1] is not previous:
                    self.groups.append([])
                self.groups[-1].append(device)
            previous = device
        self.placed = [device for device in placed if device is not None]
        self.right = x
        self.caps = any(isinstance(device, Cap) for device in self.placed)
        pad = 0.5 if self.groups else 0.0
        self.bottom = min(d.bottom for d in self.placed) - pad
        self.top = max(d.top for d in self.placed) + pad

    def record(self, canvas):
        shapes = Recorder(canvas)
        for device in self.placed:
            device.draw(shapes, device.x, 0.0)
        self.shapes = shapes

        # thick oxide over each run of transistors, wells merged per bulk net
        for group in self.groups:
            shapes.box("ThickGateOx", group[0].x + group[0].left - 0.5, self.bottom + 0.1,
                       group[-1].x + group[-1].right + 0.5, self.top - 0.1)
        wells = []
        for device in self.placed:
            if device.well in ("sub", None):
                wells.append(None)
            elif (wells and wells[-1] is not None and wells[-1][0] == device.well
                  and wells[-1][1][-1].x + wells[-1][1][-1].right + GAP_SAME_WELL + 0.01 >= device.x + device.left):
                wells[-1][1].append(device)
            else:
                wells.append((device.well, [device]))
        for well in wells:
            if well is None:
                continue
            members = well[1]
            top = max(d.top for d in members) + 0.02
            shapes.box("NWell", members[0].x + members[0].left, -WELL_MARGIN,
                       members[-1].x + members[-1].right, top)

    def draw(self, canvas, y):
        self.shapes.replay(canvas, y)
        for pin in self.pins:
            pin.y += y

    @property
    def pins(self):
        return [pin for device in self.placed for pin in device.pins]


def draw_stub(canvas, pin, track_y):
    x, y = pin.x, pin.y
    if pin.stub == "M2":
        canvas.box("Metal2", x - WIRE / 2, track_y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        canvas.square("Via2", x, track_y, VIA)
    elif pin.stub == "M4":
        canvas.box("Metal4", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, track_y + WIRE / 2)
        canvas.square("Via3", x, track_y, VIA)
    elif pin.stub == "M5":
        canvas.box("Metal5", x - 0.2, y - 0.3, x + 0.2, track_y + 0.2)
        canvas.square("Via4", x, track_y, VIA)
        canvas.square("Metal4", x, track_y, PAD)
        canvas.square("Via3", x, track_y, VIA)
    else:
        canvas.box("TopMetal1", x - 0.82, y, x + 0.82, track_y + 0.82)
        canvas.square("TopVia1", x, track_y, 0.42)
        canvas.square("Metal5", x, track_y, 0.62)
        canvas.square("Via4", x, track_y, VIA)
        canvas.square("Metal4", x, track_y, PAD)
        canvas.square("Via3", x, track_y, VIA)


def build(name, rows, ports, quiet, path):
    """Stack rows bottom to top with a routing channel below each, and write the GDS.

    Quiet nets keep other wires off their neighbouring tracks and columns."""
    canvas = Canvas(name)
    markers = [device for row in rows for device in row.devices if isinstance(device, (Split, Meet))]
    for _ in range(4):
        for row in rows:
            row.arrange(canvas)
        split = max([row.split for row in rows if row.split is not None] + [0.0]) + SPLIT_GAP
        meets = {}
        for marker in markers:
            if isinstance(marker, Meet):
                meets[marker.key] = max(meets.get(marker.key, 0.0), marker.natural)
        for marker in markers:
            marker.at = split if isinstance(marker, Split) else meets[marker.key]
    for row in rows:
        row.arrange(canvas)
        row.record(canvas)

    # channel k lies below row k, so down pins use channel k and up pins channel k + 1
    channel_pins = [[] for _ in range(len(rows) + 1)]
    for k, row in enumerate(rows):
        for pin in row.pins:
            channel_pins[k + 1 if pin.up else k].append(pin)
    spread = {}
    for k, pins in enumerate(channel_pins):
        for pin in pins:
            if k not in spread.setdefault(pin.net, []):
                spread[pin.net].append(k)

    # Metal4 in use, by x and by levels (channel k is level 2k, row k level 2k + 1)
    taken = []
    for k, pins in enumerate(channel_pins):
        for pin in pins:
            if pin.stub == "M4":
                taken.append((pin.x, 2 * k - 1, 2 * k, WIRE / 2, pin.net in quiet))
            elif pin.stub != "M2":
                taken.append((pin.x, 2 * k, 2 * k, PAD / 2, pin.net in quiet))

    # Metal4 trunks for nets in several channels, each in the free column nearest its pins
    trunk_nets = sorted((net for net in spread if len(spread[net]) > 1),
                        key=lambda net: (min(spread[net]) - max(spread[net]), net))
    trunk_x = {}
    for net in trunk_nets:
        low, high = 2 * min(spread[net]), 2 * max(spread[net])
        xs = sorted(pin.x for k in spread[net] for pin in channel_pins[k] if pin.net == net)
        home = xs[len(xs) // 2]
        near = [item for item in taken if item[1] <= high and item[2] >= low]
        step = 0
        while True:
            x = home + (step + 1) // 2 * TRACK / 2 * (1 if step % 2 else -1)
            if all(abs(x - other) >= WIRE / 2 + half + (QUIET_GAP if net in quiet or hush else 0.25)
                   for other, _, _, half, hush in near):
                break
            step += 1
        trunk_x[net] = x
        taken.append((x, low, high, WIRE / 2, net in quiet))

    # Metal3 tracks, shared by nets whose spans do not overlap
    spans = []
    tracks = []
    for k, pins in enumerate(channel_pins):
        span = {}
        for pin in pins:
            span.setdefault(pin.net, []).append(pin.x)
        for net in span:
            if net in trunk_x:
                span[net].append(trunk_x[net])
            x1 = min(span[net]) - WIRE / 2
            # at least 0.6 um long, for the minimum area of Metal3
            span[net] = (x1, max(max(span[net]) + WIRE / 2, x1 + 0.6))
        # A quiet net has no other net beside it on the next track, over its span.
        occupied = collections.defaultdict(list)
        track = {}
        for net in sorted(span, key=lambda net: (span[net][0], net)):
            x1, x2 = span[net]
            i = 0
            while True:
                clash = any(a < x2 + 0.6 and b > x1 - 0.6 for a, b, _ in occupied[i])
                for j in (i - 1, i + 1):
                    clash = clash or any(a < x2 and b > x1 and (hush or net in quiet) for a, b, hush in occupied[j])
                if not clash:
                    break
                i += 1
            track[net] = i
            occupied[i].append((x1, x2, net in quiet))
        spans.append(span)
        tracks.append(track)

    # vertical positions
    y = 0.0
    channel_y = []
    row_y = []
    for k, track in enumerate(tracks):
        # A TopMetal1 strap must stay 1.64 um clear of the next row's plates.
        above = CAP_MARGIN if k < len(rows) and rows[k].caps else CHANNEL_MARGIN
        used = TRACK * (max(track.values()) if track else 0)
        channel_y.append(y + CHANNEL_MARGIN)
        y += max(CHANNEL_MIN, CHANNEL_MARGIN + used + above)
        if k < len(rows):
            row_y.append(y - rows[k].bottom)
            y = row_y[-1] + rows[k].top
    total_height = y

    for row, ry in zip(rows, row_y):
        row.draw(canvas, ry)

    def track_y(k, net):
        return channel_y[k] + TRACK * tracks[k][net]

    for net, x in trunk_x.items():
        ys = [track_y(k, net) for k in spread[net]]
        canvas.box("Metal4", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)

    # tracks, stubs and port labels
    labelled = set()
    for k, pins in enumerate(channel_pins):
        for net, (x1, x2) in spans[k].items():
            ty = track_y(k, net)
            canvas.box("Metal3", x1, ty - WIRE / 2, x2, ty + WIRE / 2)
            if net in trunk_x:
                canvas.square("Via3", trunk_x[net], ty, VIA)
            if net in ports and net not in labelled:
                labelled.add(net)
                canvas.square("Metal3.pin", x1 + WIRE / 2, ty, WIRE)
                canvas.label("Metal3.pin", net, x1 + WIRE / 2, ty)
        for pin in pins:
            draw_stub(canvas, pin, track_y(k, pin.net))

    right = max([row.right for row in rows] + [x + WIRE / 2 for x in trunk_x.values()])
    left = min([0.0] + [x - WIRE / 2 for x in trunk_x.values()])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    canvas.layout.write(path)
    print("%s: %.1f x %.1f um, %d devices" % (name, right - left, total_height,
                                             sum(1 for row in rows for d in row.placed if d.name != "tap")))
    return canvas


def scope(prefix, ports):
    """Net names of one sub-block: ports map to the parent's nets, the rest get the prefix."""
    def nets(names):
        return " ".join(ports.get(name, prefix + "." + name) for name in names.split())
    return nets


def abba(kind, a, b, dummy_net, w, l):
    """Two matched devices split in halves, interdigitated ABBA between shorted dummies."""
    name_a, nets_a = a
    name_b, nets_b = b
    return [
        dummy(kind, dummy_net, w / 2, l),
        Mos(name_a, kind, nets_a, w / 2, l),
        Mos(name_b, kind, nets_b, w / 2, l),
        Mos(name_b, kind, nets_b, w / 2, l),
        Mos(name_a, kind, nets_a, w / 2, l),
        dummy(kind, dummy_net, w / 2, l),
    ]


# sub-blocks

def bias(n):
    sinks = [
        nmos("XMB", n("IB IB VSS VSS"), 2, 8),
        nmos("XMBM", n("PBIAS IB VSS VSS"), 2, 8),
        nmos("XMLD", n("IB_LS IB_LS VSS VSS"), 2, 8),
        nmos("XMFD", n("IB_FOL IB_FOL VSS VSS"), 2, 8),
    ]
    sources = [
        pmos("XMPD", n("PBIAS PBIAS VO_CTL VO_CTL"), 4, 8),
        pmos("XMLS", n("IB_LS PBIAS VO_CTL VO_CTL"), 4, 8),
        pmos("XMEN", n("IB_EAON PBIAS VO_CTL VO_CTL"), 4, 8),
        pmos("XMEF", n("IB_EAOFF PBIAS VO_CTL VO_CTL"), 4, 8),
        pmos("XMCP", n("IB_CMP PBIAS VO_CTL VO_CTL"), 4, 8),
        pmos("XMFB", n("IB_FOL PBIAS VO_CTL VO_CTL"), 4, 8),
    ]
    return sinks, sources


def level_shifters(a, v):
    """The AC and VO shifters side by side, device by device."""
    signal = []
    sinks = []
    for n in (a, v):
        signal.append(pmos("XMP", n("DROP DROP IN IN"), 60, 0.4, 4))
    for n in (a, v):
        signal.append(nmos("XMN", n("VO_CTL DROP OUT VSS"), 60, 0.45, 4))
    # follower sinks in halves, ABBA
    for n in (a, v, v, a):
        sinks.append(nmos("XMFS", n("OUT_SINK BIAS VSS VSS"), 20, 8, 2))
    for n in (a, v):
        sinks.append(nmos("XMDS", n("DROP_SINK BIAS VSS VSS"), 10, 8, 2))
    for n in (a, v):
        sinks.append(nmos("XSWF", n("OUT AWAKE OUT_SINK VSS"), 8, 0.45))
    for n in (a, v):
        sinks.append(nmos("XSWD", n("DROP AWAKE DROP_SINK VSS"), 2, 0.45))
    return signal, sinks


def sampler_switches(n):
    return [
        nmos("XSA", n("A CLK A_S VSS"), 16, 0.45, 2),
        nmos("XSB", n("B CLK B_S VSS"), 16, 0.45, 2),
    ]


def hold_caps(on, off):
    """Common-centroid square: each sampler's two caps sit on one diagonal."""
    lower = [Cap("XCA", on("A_S VSS"), 11.5, 11.5), Cap("XCA", off("A_S VSS"), 11.5, 11.5)]
    upper = [Cap("XCB", off("B_S VSS"), 11.5, 11.5), Cap("XCB", on("B_S VSS"), 11.5, 11.5)]
    return lower, upper


def error_amp(n):
    """Sinks, sources and the switches of the PMOS cascodes' gates, in three rows from the
    bottom. Each gate node's switches sit right above its cascode, in the next row, so that the
    node is one short track in the channel between them."""
    # The window gating hands the branch current between a cascode and its dump copy. Load on
    # their gate nodes delays that handover and leaves a charge on C_C at every window, so
    # these nodes are kept short.
    cascode_n = nmos("XMNCR", n("VC GNC FOLDR VSS"), 2, 2)
    dump_n = nmos("XMNCD", n("VO_CTL GNCD FOLDR VSS"), 2, 2)
    cascode_p = pmos("XMPCR", n("VC GPC TOPR VO_CTL"), 2, 1)
    dump_p = pmos("XMPCD", n("VSS GPCD TOPR VO_CTL"), 2, 1)
    sinks = [
        nmos("XSFL", n("SFL AWAKE VSS VSS"), 4, 0.45),
        nmos("XMFL", n("FOLDL IB SFL VSS"), 12, 12),
        nmos("XMFR", n("FOLDR IB SFR VSS"), 12, 12),
        nmos("XSFR", n("SFR AWAKE VSS VSS"), 4, 0.45),
        nmos("XMNCL", n("MIRROR VBNC FOLDL VSS"), 2, 2),
        nmos("XMB", n("IB IB SB VSS"), 4, 12),
        nmos("XSB", n("SB VO_CTL VSS VSS"), 4, 0.45),
        nmos("XMBP", n("VBP IB VSS VSS"), 2, 12),
        nmos("XMBC", n("VBPC IB VSS VSS"), 4, 12),
        nmos("XMCN", n("VBNC VBNC VSS VSS"), 0.5, 18),
        nmos("XAWN", n("AWAKE_B AWAKE VSS VSS"), 0.5, 0.45),
        Meet(n("GNC")), cascode_n, Meet(n("GNCD")), dump_n,
    ]
    sources = [
        pmos("XST", n("TAIL_TOP AWAKE_B VO_CTL VO_CTL"), 4, 0.4),
        pmos("XMT", n("TAIL VBP TAIL_TOP VO_CTL"), 4, 4),
    ] + abba("p", ("XM1", n("FOLDL INP TAIL VO_CTL")), ("XM2", n("FOLDR INN TAIL VO_CTL")), "VO_CTL", 16, 3) + [
        pmos("XMPCL", n("MIRROR VBPC TOPL VO_CTL"), 2, 1),
        pmos("XMTL", n("TOPL MIRROR VO_CTL VO_CTL"), 4, 3),
        pmos("XMTR", n("TOPR MIRROR VO_CTL VO_CTL"), 4, 3),
        Meet(n("GNC")),
        nmos("XSNN", n("GNC WINB VSS VSS"), 0.5, 0.45),
        pmos("XSNPP", n("VBNC WINB GNC VO_CTL"), 1, 0.4),
        Meet(n("GNCD")),
        nmos("XDNN", n("GNCD WINT VSS VSS"), 0.5, 0.45),
        pmos("XDNPP", n("VBNC WINT GNCD VO_CTL"), 1, 0.4),
        Meet(n("GPC")), cascode_p, Meet(n("GPCD")), dump_p,
        pmos("XAWP", n("AWAKE_B AWAKE VO_CTL VO_CTL"), 1, 0.4),
        pmos("XMPB", n("VBP VBP VO_CTL VO_CTL"), 1, 4),
        pmos("XMBN", n("VBNC VBP VO_CTL VO_CTL"), 2, 4),
        pmos("XMCP", n("VBPC VBPC VO_CTL VO_CTL"), 1, 8),
    ]
    # The window buffer drives the gate drivers of this row and of the row below, and its
    # outputs land in the channel between them.
    switches = [
        nmos("XWI", n("WINB WIN VSS VSS"), 1, 0.45),
        nmos("XWTN", n("WINT WINB VSS VSS"), 1, 0.45),
        nmos("XWDN", n("WIND WINT VSS VSS"), 0.5, 0.45),
        pmos("XWIP", n("WINB WIN VO_CTL VO_CTL"), 2, 0.4),
        pmos("XWTP", n("WINT WINB VO_CTL VO_CTL"), 2, 0.4),
        pmos("XWDP", n("WIND WINT VO_CTL VO_CTL"), 2, 0.4),
        Meet(n("GPC")),
        nmos("XSPP", n("VBPC WINT GPC VSS"), 0.5, 0.45),
        pmos("XSPN", n("GPC WINT VO_CTL VO_CTL"), 0.5, 0.4),
        Meet(n("GPCD")),
        nmos("XDPP", n("VBPC WIND GPCD VSS"), 0.5, 0.45),
        pmos("XDPN", n("GPCD WIND VO_CTL VO_CTL"), 0.5, 0.4),
    ]
    caps = [
        Cap("XCC", n("VC VSS"), 25.8, 25.8),
        Cap("XCBN", n("VBNC VSS"), 16, 16),
        Cap("XCBP", n("VBPC VO_CTL"), 16, 16),
    ]
    return sinks, sources, switches, caps


def follower(n):
    sinks = [
        nmos("XMNP", n("PB NB VSS VSS"), 2, 8),
        nmos("XMNT", n("TAIL_N NB VSS VSS"), 2, 8),
    ] + abba("n", ("XMN1", n("DN IN TAIL_N VSS")), ("XMN2", n("OUT OUT TAIL_N VSS")), "VSS", 10, 0.5) + [
        nmos("XMND", n("DP DP VSS VSS"), 8, 2),
        nmos("XMNM", n("OUT DP VSS VSS"), 8, 2),
    ]
    sources = [
        pmos("XMPB", n("PB PB VO_CTL VO_CTL"), 2, 4),
        pmos("XMPT", n("TAIL_P PB VO_CTL VO_CTL"), 2, 4),
        pmos("XMPD", n("DN DN VO_CTL VO_CTL"), 2, 2),
        pmos("XMPM", n("OUT DN VO_CTL VO_CTL"), 2, 2),
    ] + abba("p", ("XMP1", n("DP IN TAIL_P TAIL_P")), ("XMP2", n("OUT OUT TAIL_P TAIL_P")), n("TAIL_P"), 20, 0.5)
    caps = [Cap("XCD", n("OUT VSS"), 18.3, 18.3)]
    return sinks, sources, caps


def comparator(n):
    sinks = [
        nmos("XMB", n("IB IB VSS VSS"), 2, 2),
        nmos("XMS1", n("GL IB SINK_L VSS"), 12, 2, 6),
        nmos("XMS3", n("GR IB SINK_R VSS"), 12, 2, 6),
        nmos("XSW5", n("SINK_L AWAKE VSS VSS"), 4, 0.45),
        nmos("XSW6", n("SINK_R AWAKE VSS VSS"), 4, 0.45),
        nmos("XAWN", n("AWAKE_B AWAKE VSS VSS"), 0.5, 0.45),
        nmos("XXOFF", n("X AWAKE_B VSS VSS"), 0.5, 0.45),
        nmos("XMN4", n("Y Y VSS VSS"), 2, 0.45),
        nmos("XMN5", n("X Y VSS VSS"), 2, 0.45),
        nmos("XMCL", n("VO_CTL VO_CTL GR VSS"), 2, 0.45),
        nmos("XALN", n("ACL AC VSS VSS"), 2, 0.45),
        nmos("XAMN", n("ACH ACL VSS VSS"), 0.5, 0.45),
        nmos("XCLR1", n("ARM OUT ARM_MID VSS"), 1, 0.45),
        nmos("XCLR2", n("ARM_MID S_OFF VSS VSS"), 1, 0.45),
        nmos("XI1N", n("XB X VSS VSS"), 0.5, 0.45),
        nmos("XI2N", n("XS XB VSS VSS"), 2, 0.45),
        nmos("XNAN", n("NX XS MID VSS"), 9, 0.45),
        nmos("XNBN", n("MID EN MID2 VSS"), 9, 0.45),
        nmos("XNCN", n("MID2 ARM VSS VSS"), 9, 0.45),
        nmos("XNDN", n("MID2 S_OFF VSS VSS"), 9, 0.45),
        nmos("XI3N", n("OUT NX VSS VSS"), 12, 0.45, 2),
    ]
    # both pairs share one array and its three dummies
    pairs = abba("p", ("XMP1", n("GL GL S1 VO_CTL")), ("XMP2", n("X GL S2 VO_CTL")), "VO_CTL", 4, 0.4)
    pairs += abba("p", ("XMP3", n("GR GR S3 VO_CTL")), ("XMP4", n("Y GR S4 VO_CTL")), "VO_CTL", 4, 0.4)[1:]
    logic = [
        pmos("XAWP", n("AWAKE_B AWAKE VO_CTL VO_CTL"), 1, 0.4),
        pmos("XALP", n("ACL AC VO_CTL VO_CTL"), 1, 0.4),
        pmos("XAMP", n("ACH ACL VO_CTL VO_CTL"), 1, 0.4),
        pmos("XSET", n("ARM ACH VO_CTL VO_CTL"), 1, 0.4),
        pmos("XI1P", n("XB X VO_CTL VO_CTL"), 1, 0.4),
        pmos("XI2P", n("XS XB VO_CTL VO_CTL"), 4, 0.4),
        pmos("XNAP", n("NX XS VO_CTL VO_CTL"), 6, 0.4),
        pmos("XNBP", n("NX EN VO_CTL VO_CTL"), 6, 0.4),
        pmos("XNCP", n("NX ARM NX_STACK VO_CTL"), 2, 0.4),
        pmos("XNDP", n("NX_STACK S_OFF VO_CTL VO_CTL"), 2, 0.4),
        pmos("XI3P", n("OUT NX VO_CTL VO_CTL"), 24, 0.4, 2),
    ]
    on_offset = [
        pmos("XRB1", n("S1 VSS VO VO_CTL"), 0.5, 5),
        pmos("XRB4", n("S4 VSS VO VO_CTL"), 0.5, 5),
        pmos("XRF1", n("S1 VC_ON VO VO_CTL"), 2, 0.8),
        pmos("XRF4", n("S4 VC_ON VO VO_CTL"), 2, 0.8),
        pmos("XRC1", n("S1 VC_OFF VO VO_CTL"), 1.1, 2),
        pmos("XRC4", n("S4 VC_OFF VO VO_CTL"), 1.1, 2),
        pmos("XSW1", n("S1 S_ON VO VO_CTL"), 20, 0.4, 2),
        pmos("XSW4", n("S4 S_ON VO VO_CTL"), 20, 0.4, 2),
    ]
    off_offset = [
        pmos("XRO2", n("S2 VC_OFF AC VO_CTL"), 18, 1),
        pmos("XRO3", n("S3 VC_OFF AC VO_CTL"), 18, 1),
        pmos("XSW2", n("S2 S_OFF AC VO_CTL"), 20, 0.4, 2),
        pmos("XSW3", n("S3 S_OFF AC VO_CTL"), 20, 0.4, 2),
    ]
    resistors = [
        Res("XRB2", n("AC S2 VSS"), 1, 39, 1),
        Res("XRB3", n("AC S3 VSS"), 1, 39, 1),
    ]
    return sinks, pairs + logic, on_offset + off_offset, resistors
def edge_logic(n):
    sinks = [
        nmos("XN1", n("S_OFF GP VSS VSS"), 8, 0.45),
        nmos("XN2", n("GP_DELAY GP_DELAY_RC VSS VSS"), 1, 0.45),
        nmos("XN3", n("CLK_OFF GP_DELAY VSS VSS"), 3, 0.45),
        nmos("XN4", n("CLK_OFF FREEZE VSS VSS"), 1, 0.45),
        nmos("XN5", n("CLK_ON S_OFF VSS VSS"), 6, 0.45),
        nmos("XN6", n("CLK_ON CLK_OFF VSS VSS"), 1, 0.45),
        nmos("XN7", n("CLK_ON FREEZE VSS VSS"), 1, 0.45),
        nmos("XN8", n("ON_DONE ON_TIMER VSS VSS"), 1, 0.45),
        nmos("XN9", n("WIN_ON GP_DELAY VSS VSS"), 1, 0.45),
        nmos("XN10", n("WIN_ON ON_DONE VSS VSS"), 0.5, 0.45),
        nmos("XN11", n("WIN_ON EN_WAIT VSS VSS"), 0.5, 0.45),
        nmos("XN12", n("S_ON OFF_TIMER VSS VSS"), 2, 0.45),
        nmos("XN13", n("WIN_OFF CLK_OFF VSS VSS"), 1, 0.45),
        nmos("XN14", n("WIN_OFF S_ON VSS VSS"), 0.5, 0.45),
        nmos("XN15", n("WIN_OFF EN_WAIT VSS VSS"), 0.5, 0.45),
        nmos("XN16", n("EN_B EN VSS VSS"), 0.5, 0.45),
        nmos("XN17", n("EN_TIMER EN_B VSS VSS"), 1, 0.45),
        nmos("XN18", n("EN_TIMER FREEZE VSS VSS"), 1, 0.45),
        nmos("XN19", n("EN_WAIT EN_TIMER VSS VSS"), 0.5, 2),
    ]
    sources = [
        pmos("XP1", n("S_OFF GP VO_CTL VO_CTL"), 16, 0.4, 2),
        pmos("XP2", n("GP_DELAY GP_DELAY_RC VO_CTL VO_CTL"), 2, 0.4),
        pmos("XP3", n("CLK_OFF_STACK FREEZE VO_CTL VO_CTL"), 8, 0.4),
        pmos("XP4", n("CLK_OFF GP_DELAY CLK_OFF_STACK VO_CTL"), 8, 0.4),
        pmos("XP5", n("CLK_ON_STACK1 FREEZE VO_CTL VO_CTL"), 2, 0.4),
        pmos("XP6", n("CLK_ON_STACK2 CLK_OFF CLK_ON_STACK1 VO_CTL"), 2, 0.4),
        pmos("XP7", n("CLK_ON S_OFF CLK_ON_STACK2 VO_CTL"), 2, 0.4),
        pmos("XP8", n("ON_TIMER S_OFF VO_CTL VO_CTL"), 1, 0.4),
        pmos("XP9", n("ON_DONE ON_TIMER VO_CTL VO_CTL"), 0.5, 2),
        pmos("XP10", n("WIN_ON_STACK1 EN_WAIT VO_CTL VO_CTL"), 1.5, 0.4),
        pmos("XP11", n("WIN_ON_STACK2 ON_DONE WIN_ON_STACK1 VO_CTL"), 1.5, 0.4),
        pmos("XP12", n("WIN_ON GP_DELAY WIN_ON_STACK2 VO_CTL"), 1.5, 0.4),
        pmos("XP13", n("OFF_TIMER GP_DELAY VO_CTL VO_CTL"), 2, 0.4),
        pmos("XP14", n("S_ON OFF_TIMER VO_CTL VO_CTL"), 1, 0.4),
        pmos("XP15", n("WIN_OFF_STACK1 EN_WAIT VO_CTL VO_CTL"), 1.5, 0.4),
        pmos("XP16", n("WIN_OFF_STACK2 S_ON WIN_OFF_STACK1 VO_CTL"), 1.5, 0.4),
        pmos("XP17", n("WIN_OFF CLK_OFF WIN_OFF_STACK2 VO_CTL"), 1.5, 0.4),
        pmos("XP18", n("EN_B EN VO_CTL VO_CTL"), 1, 0.4),
        pmos("XP19", n("EN_WAIT EN_TIMER VO_CTL VO_CTL"), 1, 0.4),
    ]
    resistors = [
        Res("XR1", n("S_OFF GP_DELAY_RC VSS"), 0.5, 46, 3),
        Res("XR2", n("GP_DELAY ON_TIMER VSS"), 0.5, 520, 25),
        Res("XR3", n("S_OFF OFF_TIMER VSS"), 0.5, 520, 25),
        Res("XR4", n("EN EN_TIMER VSS"), 0.5, 1230, 59),
    ]
    caps = [
        Cap("XC1", n("GP_DELAY_RC VSS"), 4.5, 4.5),
        Cap("XC2", n("ON_TIMER VSS"), 8.2, 8.2),
        Cap("XC3", n("OFF_TIMER VSS"), 8.2, 8.2),
        Cap("XC4", n("EN_TIMER VSS"), 14.1, 14.1),
    ]
    return sinks, sources, resistors, caps


PORTS = "AC VO GP EN AWAKE FREEZE OUT VC_ON VC_OFF IB VO_CTL VSS".split()
# hold nodes and control voltages, kept clear of other wires so that no edge kicks them
QUIET = {"AC_ON", "VO_ON", "AC_OFF", "VO_OFF", "VC_ON", "VC_OFF"}
INNER = ("AC_LS VO_LS CLK_ON CLK_OFF AC_ON VO_ON AC_OFF VO_OFF WIN_ON WIN_OFF S_ON S_OFF VG_ON VG_OFF "
         "IB_LS IB_EAON IB_EAOFF IB_CMP IB_FOL PBIAS").split()


def floorplan():
    """Two columns of rows. Left, from the bottom: on amplifier, hold capacitors, samplers and
    shifters, off amplifier. Right: on follower, comparator, off follower, edge logic. Each
    follower sits level with its amplifier."""
    top = scope("", {name: name for name in PORTS + INNER})
    rails = {"VO_CTL": "VO_CTL", "VSS": "VSS", "AWAKE": "AWAKE"}
    sampler_on = scope("XSON", dict(rails, A="AC_LS", B="VO_LS", CLK="CLK_ON", A_S="AC_ON", B_S="VO_ON"))
    sampler_off = scope("XSOFF", dict(rails, A="AC_LS", B="VO_LS", CLK="CLK_OFF", A_S="AC_OFF", B_S="VO_OFF"))
    shifter_ac = scope("XLSA", dict(rails, IN="AC", OUT="AC_LS", BIAS="IB_LS"))
    shifter_vo = scope("XLSV", dict(rails, IN="VO", OUT="VO_LS", BIAS="IB_LS"))
    amp_on = scope("XEON", dict(rails, INP="AC_ON", INN="VO_ON", WIN="WIN_ON", VC="VC_ON", IB="IB_EAON"))
    amp_off = scope("XEOFF", dict(rails, INP="VO_OFF", INN="AC_OFF", WIN="WIN_OFF", VC="VC_OFF", IB="IB_EAOFF"))
    follow_on = scope("XFON", dict(rails, IN="VC_ON", OUT="VG_ON", NB="IB_FOL"))
    follow_off = scope("XFOFF", dict(rails, IN="VC_OFF", OUT="VG_OFF", NB="IB_FOL"))
    comp = scope("XCMP", dict(rails, AC="AC", VO="VO", VC_ON="VG_ON", VC_OFF="VG_OFF", S_ON="S_ON",
                              S_OFF="S_OFF", EN="EN", IB="IB_CMP", OUT="OUT"))
    edges = scope("XEL", dict(rails, GP="GP", EN="EN", CLK_ON="CLK_ON", CLK_OFF="CLK_OFF", WIN_ON="WIN_ON",
                              WIN_OFF="WIN_OFF", S_ON="S_ON", S_OFF="S_OFF", FREEZE="FREEZE"))

    bias_sinks, bias_sources = bias(top)
    shifter_signal, shifter_sinks = level_shifters(shifter_ac, shifter_vo)
    lower_holds, upper_holds = hold_caps(sampler_on, sampler_off)
    on_sinks, on_sources, on_switches, on_caps = error_amp(amp_on)
    off_sinks, off_sources, off_switches, off_caps = error_amp(amp_off)
    follow_on_sinks, follow_on_sources, follow_on_caps = follower(follow_on)
    follow_off_sinks, follow_off_sources, follow_off_caps = follower(follow_off)
    comp_sinks, comp_sources, comp_offsets, comp_resistors = comparator(comp)
    edge_sinks, edge_sources, edge_resistors, edge_caps = edge_logic(edges)
    switches = sampler_switches(sampler_on) + sampler_switches(sampler_off)

    return [
        Row(on_caps, [Split()], follow_on_caps),
        Row(on_sinks, [Split()], follow_on_sinks),
        Row(on_sources, [Split()], follow_on_sources),
        Row(lower_holds, on_switches, [Split()], comp_resistors),
        Row(upper_holds, [Split()], comp_sinks),
        Row(switches + bias_sinks, [Split()], comp_sources),
        Row(shifter_signal, [Split()], comp_offsets),
        Row(shifter_sinks, [Split()], follow_off_sinks),
        Row(bias_sources, [Split()], follow_off_sources),
        Row(off_sinks, [Split()], follow_off_caps),
        Row(off_sources, [Split()], edge_caps),
        Row(off_caps, off_switches, [Split()], edge_resistors),
        Row([Split()], edge_sinks),
        Row([Split()], edge_sources),
    ]


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    build("halfside", floorplan(), PORTS, QUIET, os.path.join(root, "build", "layout", "halfside.gds"))
