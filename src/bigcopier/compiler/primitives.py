# SKY130 thick-oxide primitives in klayout.db

import klayout.db as kdb


def grown(box, amount):
    return kdb.Box(box.left - amount, box.bottom - amount, box.right + amount, box.top + amount)


class Drawing:
    """Shapes of one cell, in nm, kept per kit layer name."""

    def __init__(self, kit):
        self.kit = kit
        self.shapes = {}
        self.labels = []

    def _check(self, layer, box):
        if layer not in self.kit.LAYERS:
            raise KeyError(f"layer {layer} is not in the kit description")
        grid = self.kit.GRID
        if any(value % grid for value in (box.left, box.bottom, box.right, box.top)):
            raise ValueError(f"{layer} box {box} is off the {grid} nm grid")

    def add(self, layer, box):
        self._check(layer, box)
        self.shapes.setdefault(layer, kdb.Region()).insert(box)
        return box

    def add_frame(self, layer, outer, inner):
        """The area of outer that is not in inner."""
        for box in (outer, inner):
            self._check(layer, box)
        self.shapes.setdefault(layer, kdb.Region()).insert(kdb.Region(outer) - kdb.Region(inner))

    def label(self, text, box):
        self.labels.append((text, box))

    def bbox(self):
        total = kdb.Box()
        for region in self.shapes.values():
            total += region.bbox()
        return total

    def region(self, layer):
        return self.shapes.get(layer, kdb.Region())

    def write(self, layout, cell):
        for layer, region in self.shapes.items():
            number, datatype = self.kit.LAYERS[layer]
            index = layout.layer(number, datatype)
            cell.shapes(index).insert(region.merged())
        pin = layout.layer(*self.kit.LAYERS["met1_pin"])
        text = layout.layer(*self.kit.LAYERS["met1_label"])
        for name, box in self.labels:
            cell.shapes(pin).insert(box)
            cell.shapes(pin).insert(kdb.Text(name, kdb.Trans(box.center())))
            cell.shapes(text).insert(kdb.Text(name, kdb.Trans(box.center())))


def cut_row(start, stop, size, space, grid):
    """Centres of as many cuts of one size as fit between start and stop at the given spacing.

    The row is centred to the grid below, so every cut edge stays on the grid with no further snapping.
    """
    count = max(1, (stop - start + space) // (size + space))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // (2 * grid) * grid + size // 2
    return [first + index * (size + space) for index in range(count)]


def contact_column(drawing, x_centre, bottom, top):
    """Diffusion contacts, local interconnect, mcons and a metal 1 strip over one source or drain."""
    rules = drawing.kit.RULES
    grid = drawing.kit.GRID
    cut = rules["licon.1"]
    half = cut // 2
    for y in cut_row(bottom, top, cut, rules["licon.2"], grid):
        drawing.add("licon", kdb.Box(x_centre - half, y - half, x_centre + half, y + half))
    li_half = half + rules["li.5"]
    li_box = drawing.add("li", kdb.Box(x_centre - li_half, bottom - rules["li.5"], x_centre + li_half, top + rules["li.5"]))
    mcon = rules["ct.1"]
    ys = cut_row(li_box.bottom, li_box.top, mcon, rules["ct.2"], grid)
    for y in ys:
        drawing.add("mcon", kdb.Box(x_centre - mcon // 2, y - mcon // 2, x_centre + mcon // 2, y + mcon // 2))
    m1_half = mcon // 2 + rules["m1.5"]
    return kdb.Box(x_centre - m1_half, ys[0] - m1_half, x_centre + m1_half, ys[-1] + m1_half)


def contact_stack(drawing, centre, poly=False):
    """One licon with its local interconnect, mcon and metal 1 pads; returns the metal 1 pad."""
    rules = drawing.kit.RULES
    half = rules["licon.1"] // 2
    pad = half + rules["li.5"]
    x, y = centre
    drawing.add("licon", kdb.Box(x - half, y - half, x + half, y + half))
    if poly:
        drawing.add("poly", kdb.Box(x - pad, y - pad, x + pad, y + pad))
        npc = max(half + rules["licon.10"], rules["npc.1"] // 2)
        drawing.add("npc", kdb.Box(x - npc, y - npc, x + npc, y + npc))
    drawing.add("li", kdb.Box(x - pad, y - pad, x + pad, y + pad))
    drawing.add("mcon", kdb.Box(x - half, y - half, x + half, y + half))
    return drawing.add("met1", kdb.Box(x - pad, y - pad, x + pad, y + pad))


def mosfet(drawing, device, width, length, fingers, stack=1):
    """A multi-finger thick-oxide MOSFET with its diffusion at the origin.

    Sources are the even contact columns, strapped on metal 1 below the device; drains are the odd ones,
    strapped above it. Between two contact columns stand stack gates in series, with bare diffusion between
    them as the inner nodes. The gates join in a poly bar above the diffusion that ends in a contact pad on
    the left. Returns the metal 1 shapes of the terminals.
    """
    kit = drawing.kit
    rules = kit.RULES
    cut = rules["licon.1"]

    # Contacts sit twice licon.11 from the gate, and the poly bar, gate pad and straps keep 80 nm to 250 nm
    # above their rule minimums, so the unit stays clean in both the KLayout deck and Magic's full rules.
    to_gate = 2 * rules["licon.11"]
    end = rules["licon.5c"]
    column = cut + 2 * to_gate
    series_gap = max(rules["poly.2"], rules["poly.7"])
    span = stack * length + (stack - 1) * series_gap
    pitch = span + column

    # diffusion and its columns
    column_left = [end + cut + to_gate + index * pitch for index in range(fingers)]
    gate_left = [left + position * (length + series_gap) for left in column_left for position in range(stack)]
    centres = [end + cut // 2] + [left + span + column // 2 for left in column_left]
    diff = drawing.add("diff", kdb.Box(0, 0, centres[-1] + cut // 2 + end, width))
    strips = [contact_column(drawing, x, end, width - end) for x in centres]

    # gates and their bar
    overhang = max(rules["poly.8"], 150)
    bar_gap = 250
    bar_height = cut + 2 * rules["li.5"]
    bar_bottom = width + bar_gap
    for left in gate_left:
        drawing.add("poly", kdb.Box(left, -overhang, left + length, bar_bottom))
    pad_right = strips[0].left - rules["li.3"] - 80
    pad_centre = (pad_right - bar_height // 2, bar_bottom + bar_height // 2)
    drawing.add("poly", kdb.Box(pad_right - bar_height, bar_bottom, gate_left[-1] + length, bar_bottom + bar_height))
    gate = contact_stack(drawing, pad_centre, poly=True)

    # straps
    strap = rules["ct.1"] + 2 * rules["m1.5"]
    low = -overhang - 200
    high = bar_bottom + bar_height + 200
    sources = strips[0::2]
    drains = strips[1::2]
    for box in sources:
        drawing.add("met1", kdb.Box(box.left, low - strap, box.right, box.top))
    for box in drains:
        drawing.add("met1", kdb.Box(box.left, box.bottom, box.right, high + strap))
    source = drawing.add("met1", kdb.Box(sources[0].left, low - strap, sources[-1].right, low))
    drain = drawing.add("met1", kdb.Box(drains[0].left, high, drains[-1].right, high + strap))

    # implants and markers of the device
    implant = "nsdm" if device["well"] == "p" else "psdm"
    drawing.add(implant, grown(diff, rules["nsd.5a"]))
    if device["well"] == "p":
        drawing.add("hvntm", grown(diff, rules["hvntm.3"]))

    # threshold markers of a native device
    for layer, rule in (("lvtn", "lvtn.4b"), ("lvid", "lvid.enclosure")):
        if layer in device.get("markers", ()):
            drawing.add(layer, grown(diff, rules[rule]))
    return {"d": drain, "g": gate, "s": source, "diff": diff}


def guard_ring(drawing, inner, well):
    """A tap ring around the box inner, contacted to metal 1 all round; returns its outer box and metal."""
    kit = drawing.kit
    rules = kit.RULES
    grid = kit.GRID
    cut = rules["licon.1"]
    ring = cut + 2 * rules["licon.7"]
    outer = grown(inner, ring)
    drawing.add_frame("tap", outer, inner)

    # contacts along the centre line
    mid = grown(inner, ring // 2)
    li_half = cut // 2 + rules["li.5"]
    m1_half = rules["ct.1"] // 2 + rules["m1.5"]
    drawing.add_frame("li", grown(mid, li_half), grown(mid, -li_half))
    drawing.add_frame("met1", grown(mid, m1_half), grown(mid, -m1_half))
    for layer, size, space in (("licon", cut, rules["licon.2"]), ("mcon", rules["ct.1"], rules["ct.2"])):
        half = size // 2
        centres = set()
        for x in cut_row(mid.left - half, mid.right + half, size, space, grid):
            centres.add((x, mid.bottom))
            centres.add((x, mid.top))
        for y in cut_row(mid.bottom + half + space, mid.top - half - space, size, space, grid):
            centres.add((mid.left, y))
            centres.add((mid.right, y))
        for x, y in sorted(centres):
            drawing.add(layer, kdb.Box(x - half, y - half, x + half, y + half))

    implant = "psdm" if well == "p" else "nsdm"
    drawing.add_frame(implant, grown(outer, rules["nsd.5a"]), grown(inner, -rules["nsd.5a"]))
    metal = kdb.Box(mid.left - m1_half, mid.bottom - m1_half, mid.right + m1_half, mid.bottom + m1_half)
    return outer, metal


def at_least(box, size, grid):
    """Box grown evenly on the grid until each side is at least size."""
    wider = max(0, size - box.width())
    taller = max(0, size - box.height())
    across = -(-wider // (2 * grid)) * grid
    along = -(-taller // (2 * grid)) * grid
    return kdb.Box(box.left - across, box.bottom - along, box.right + across, box.top + along)


def poly_resistor(drawing, width, length, segments, space):
    """P+ poly resistor segments standing side by side from the origin, joined in series at alternate ends.

    Every segment is a poly strip with a contact head at each end. Its poly.res marker runs between the inner
    edges of the two contact slots, which is the length Magic reports, so length is that marker's. The first
    segment's lower head is the p end. Returns the metal 1 pads of both ends and the marker of each body.
    """
    kit = drawing.kit
    rules = kit.RULES
    grid = kit.GRID
    slot_width, slot_length = rules["licon.1b"], rules["licon.1c"]
    end = rules["li.5"]
    head = slot_length + 2 * end
    top = length + 2 * (slot_length + end)
    mcon = rules["ct.1"]
    m1_half = mcon // 2 + rules["m1.5"]

    # draw the segments with their slots and markers
    pads, bodies = [], []
    for index in range(segments):
        left = index * (width + space)
        centre = left + width // 2
        drawing.add("poly", kdb.Box(left, 0, left + width, top))
        bodies.append(drawing.add("polyres", kdb.Box(left, end + slot_length, left + width, top - end - slot_length)))
        ends = []
        for bottom in (0, top - head):
            for x in cut_row(left + end, left + width - end, slot_width, rules["licon.slots"], grid):
                drawing.add("licon", kdb.Box(x - slot_width // 2, bottom + end, x + slot_width // 2,
                                             bottom + end + slot_length))

            # strap each head on local interconnect and metal 1
            li_box = drawing.add("li", kdb.Box(left, bottom, left + width, bottom + head))
            ys = cut_row(li_box.bottom, li_box.top, mcon, rules["ct.2"], grid)
            for y in ys:
                drawing.add("mcon", kdb.Box(centre - mcon // 2, y - mcon // 2, centre + mcon // 2, y + mcon // 2))
            ends.append(drawing.add("met1", kdb.Box(centre - m1_half, ys[0] - m1_half, centre + m1_half,
                                                    ys[-1] + m1_half)))
        pads.append(ends)

    # join the segments on metal 1, top ends first
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        first, second = pads[index][side], pads[index + 1][side]
        drawing.add("met1", kdb.Box(first.left, first.bottom, second.right, first.top))

    # cover every segment with the implants and RPM
    poly = drawing.region("poly").bbox()
    drawing.add("psdm", grown(poly, rules["psdm.enclosure"]))
    drawing.add("npc", grown(poly, rules["npc.enclosure"]))
    drawing.add("rpm", at_least(grown(poly, rules["rpm.3"]), rules["rpm.1a"], grid))
    last = pads[-1][1 if segments % 2 else 0]
    return {"p": pads[0][0], "n": last, "bodies": bodies}
