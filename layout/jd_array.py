# Draws jd_array from the kit's device layouts into build/layout/jd_array.gds.

import math
import os
import re
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")
GDS = os.path.join(OUT, "jd_array.gds")
CIRCUITS = ["jd_cell.sp", "jd_array.sp", "jd_rsw.sp"]

# cells 1 to 4, as (row, column) of the 4 x 4 grid
ALWAYS_ON = [(1, 1), (1, 2), (2, 1), (2, 2)]

# generator keys beside the sizes
# The cascode's contacts cover half of each strip, sources at the top and
# drains at the bottom, so that their metal does not run side by side. Its
# gate is contacted at the top only, to leave the bottom of the ring free for
# the li shields.
OPTIONS = {
    "xcs": {"viagt": 100},
    "xcas": {"viagr": 100, "viasrc": "+50", "viadrn": "-50", "botc": 0},
}
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

GRID = 0.005
LI = (67, 20)
METAL = {1: (68, 20), 2: (69, 20), 3: (70, 20), 4: (71, 20), 5: (72, 20)}
LABEL = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5), 5: (72, 5)}
# cut between metal k and k + 1: layer, size, spacing, least enclosure, enclosure on two sides
CUT = {
    1: ((68, 44), 0.15, 0.17, 0.055, 0.085),
    2: ((69, 44), 0.20, 0.20, 0.065, 0.085),
    3: ((70, 44), 0.20, 0.20, 0.065, 0.09),
    4: ((71, 44), 0.80, 0.80, 0.31, 0.31),
}
STRIP = 0.26
THIN_TO_THICK = 1.02
# other metal 3 stays this far from a MIM's capm (capm.2b_a)
MIM_KEEPOUT = 1.35
# left edge of C_H from the column channel
# A smaller C_H gives up room on its G2 tap side, so that the top plate's lead
# onto DRN keeps its length (2.22 um is where a 6.91 um C_H meets the tap).
CH_LEFT = 2.22
# via rows on each source and drain strip, from its contacted end
REACH_CAS = 1.5
REACH_CS = 1.9

# widths of the current paths
BUS = 1.3         # half height of a row channel's DRN bus
LEVEL2 = 2.4      # DRN bars in the column channels
CENTER = 3.0      # DRN bar between them
TRUNK = 3.2       # DRN out of the centre
RAIL = 1.2        # half width of a VSS and G2 line
SPINE = 3.0       # VSS spines at the array ends
LINE = 0.8        # cascode gate lines
MET5_SPACE = 1.6


def snap(value):
    return round(value / GRID) * GRID


# sizes, from the circuit files

def read_sizes():
    sizes = {}
    for name in CIRCUITS:
        with open(os.path.join(ROOT, "circuit", name)) as handle:
            text = re.sub(r"\n\+", " ", handle.read())
        for line in text.splitlines():
            fields = line.split("$")[0].split()
            models = [field for field in fields if field.startswith("sky130_fd_pr__")]
            if not fields or not fields[0].startswith("x") or not models:
                continue
            values = dict(field.split("=") for field in fields if "=" in field)
            size = {key: float(values[key]) for key in ("w", "l", "nf") if key in values}
            if "fet" in models[0]:
                size.setdefault("nf", 1)
            sizes[fields[0]] = (models[0][len("sky130_fd_pr__"):], size)
    return sizes


# device layouts from Magic

def magic_type(kind, size):
    if kind == "res_high_po":
        if size["w"] not in RES_WIDTHS:
            raise SystemExit(f"res_high_po w={size['w']} is not a drawn width {sorted(RES_WIDTHS)}")
        return f"sky130_fd_pr__res_high_po_{RES_WIDTHS[size['w']]}"
    return f"sky130_fd_pr__{kind}"


def magic_params(kind, size, options):
    params = dict(size)
    if "nf" in params:
        params["w"] = size["w"] / size["nf"]
        params["viagb"] = 100
    if kind == "res_high_po":
        params["viagb"] = 100
    if options:
        params.pop("viagb", None)
        params.update(options)
    return params


def tcl_value(value):
    return value if isinstance(value, str) else f"{value:g}"


def generate(devices):
    """Runs Magic's generators in batch; devices maps a cell name to (kind, size, options)."""
    folder = os.path.join(OUT, "devices")
    os.makedirs(folder, exist_ok=True)
    lines = [
        "proc draw {cell type params} {",
        "    set params [dict merge [sky130::${type}_defaults] $params]",
        "    set checked [sky130::${type}_check $params]",
        "    foreach key {w l nf} {",
        "        if {[dict exists $params $key]} {",
        '            puts "SIZE $cell $key [dict get $checked $key]"',
        "        }",
        "    }",
        "    load $cell",
        "    box values 0 0 0 0",
        "    sky130::${type}_draw $checked",
        "    gds write $cell.gds",
        "}",
    ]
    wanted = {}
    for cell, (kind, size, options) in devices.items():
        params = magic_params(kind, size, options)
        pairs = " ".join(f"{key} {tcl_value(value)}" for key, value in params.items())
        lines.append(f"draw {cell} {magic_type(kind, size)} {{{pairs}}}")
        for key in ("w", "l", "nf"):
            if key in params:
                wanted[(cell, key)] = params[key]
        path = os.path.join(folder, f"{cell}.gds")
        if os.path.exists(path):
            os.remove(path)
    lines.append("quit -noprompt")
    script = os.path.join(folder, "generate.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "magic.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)

    # A generator clamps a size that it cannot draw, and LVS would then fail.
    drawn = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "SIZE":
            drawn[(fields[1], fields[2])] = float(fields[3])
    for key, value in wanted.items():
        if key not in drawn or abs(drawn[key] - value) > 1e-6:
            raise SystemExit(f"Magic drew {key[0]} with {key[1]}={drawn.get(key)} instead of {value:g}")

    cells = {}
    for cell in devices:
        path = os.path.join(folder, f"{cell}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"Magic wrote no {path}; see {folder}/magic.log")
        cells[cell] = [each for each in gdstk.read_gds(path).cells if each.name == cell][0]
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def union(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def bounds(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


def shift(rect, x, y):
    return (rect[0] + x, rect[1] + y, rect[2] + x, rect[3] + y)


def center(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


class Mos:
    """Where the generator put a transistor's strips, gate pads, gates and guard-ring metal."""

    def __init__(self, cell):
        self.cell = cell
        self.box = bounds(cell)
        self.diff = union(boxes(cell, (65, 20)))
        low, high = self.diff[1] - 0.2, self.diff[3] + 0.2
        metal = boxes(cell, METAL[1])
        self.strips = sorted((r for r in metal if r[2] - r[0] < 0.3 and r[1] > low and r[3] < high
                              and r[3] - r[1] > 0.5), key=lambda r: r[0])
        self.top_pads = [r for r in metal if r[1] >= self.diff[3] and r[2] - r[0] < 1.0]
        self.bottom_pads = [r for r in metal if r[3] <= self.diff[1] and r[2] - r[0] < 1.0]
        self.guard = [r for r in metal if r not in self.strips and r not in self.top_pads
                      and r not in self.bottom_pads][0]
        self.gates = [r for r in boxes(cell, (66, 20)) if r[3] - r[1] > self.diff[3] - self.diff[1]]
        self.li = boxes(cell, LI)


class Mim:
    def __init__(self, cell):
        self.cell = cell
        self.box = bounds(cell)
        self.capm = union(boxes(cell, (89, 44)))
        plates = boxes(cell, METAL[4])
        self.top = [r for r in plates if r[0] >= self.capm[0] and r[2] <= self.capm[2]][0]
        self.contact = [r for r in plates if r is not self.top][0]


class Res:
    def __init__(self, cell):
        self.cell = cell
        self.box = bounds(cell)
        self.guard, self.bottom_end, self.top_end = sorted(boxes(cell, METAL[1]), key=lambda r: r[1])


# drawing helpers

class Sheet:
    """A gdstk cell with rectangles, cut arrays and stacks, in um."""

    def __init__(self, cell):
        self.cell = cell

    def shape(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < 1e-6 or y1 - y0 < 1e-6:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def rect(self, level, x0, y0, x1, y1):
        self.shape(METAL[level], x0, y0, x1, y1)

    def cuts(self, level, x0, y0, x1, y1):
        """Fills the overlap of metals level and level + 1 with cuts."""
        layer, size, space, least, enclosure = CUT[level]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space

        def count(span, margin):
            return int((span - 2 * margin + space) / pitch + 1e-9)

        across, up = count(x1 - x0, enclosure), count(y1 - y0, enclosure)
        if across < 1 and up >= 1:
            across = count(x1 - x0, least)
        elif up < 1 and across >= 1:
            up = count(y1 - y0, least)
        if across < 1 or up < 1:
            raise ValueError(f"no room for a via{level} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        left = snap((x0 + x1) / 2 - (across * pitch - space) / 2)
        bottom = snap((y0 + y1) / 2 - (up * pitch - space) / 2)
        for i in range(across):
            for j in range(up):
                x = left + i * pitch
                y = bottom + j * pitch
                self.cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=layer[0], datatype=layer[1]))

    def stack(self, bottom, top, x0, y0, x1, y1):
        for level in range(bottom, top + 1):
            self.rect(level, x0, y0, x1, y1)
        for level in range(bottom, top):
            self.cuts(level, x0, y0, x1, y1)

    def place(self, device, x, y, mirror=False):
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)), rotation=math.pi if mirror else 0,
                                      x_reflection=mirror))

    def label(self, level, text, x, y):
        layer = LABEL[level]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def strip_vias(sheet, mos, x, y, index, reach, to_top):
    """Via1 on the contacted end of one strip; returns the strip's middle and via span."""
    x0, y0, x1, y1 = shift(mos.strips[index], x, y)
    middle = (x0 + x1) / 2
    low, high = (max(y0, y1 - reach), y1) if to_top else (y0, min(y1, y0 + reach))
    sheet.rect(1, middle - STRIP / 2, low, middle + STRIP / 2, high)
    sheet.cuts(1, middle - STRIP / 2, low, middle + STRIP / 2, high)
    return middle, low, high


def gate_bar(sheet, pads, x, y, left, right):
    """Metal 1 over a row of gate pads (met1.6), stretched to reach a strap."""
    x0, y0, x1, y1 = shift(union(pads), x, y)
    sheet.rect(1, min(x0, left), y0, max(x1, right), y1)
    return (min(x0, left), y0, max(x1, right), y1)


def guard_pad(sheet, rect):
    """Widens a guard ring's metal 1 strip so that via1 fits on it."""
    x0, y0, x1, y1 = rect
    if x1 - x0 > y1 - y0:
        middle = (y0 + y1) / 2
        pad = (x0, middle - 0.16, x1, middle + 0.16)
    else:
        middle = (x0 + x1) / 2
        pad = (middle - 0.16, y0, middle + 0.16, y1)
    sheet.rect(1, *pad)
    return pad


class Frame:
    """Dimensions shared by the unit cell, the dummies and the array."""


def draw_unit(library, cs, cas, ch):
    """One output cell with the row channel (DRN) at y = 0 and the column
    channel at x = 0, both shared with a mirrored neighbour. The top edge
    carries VSS and G2, shared with the mirrored row above."""
    cell = library.new_cell("jd_unit")
    sheet = Sheet(cell)
    f = Frame()

    # cascode, drains toward the DRN bus
    cas_x = 1.5 - cas.box[0]
    cas_y = BUS + 0.2 - cas.box[1]
    sheet.place(cas, cas_x, cas_y)
    cas_top = cas_y + cas.box[3]
    f.cas_middle = cas_y + center(cas.box)[1]

    # VSS shields on li over each gate, nearer the drain
    # Without them the source and drain contacts coupled 11.7 fF a cell. In an
    # off cell the CS holds the source near VSS, so that coupling loads DRN in
    # the low range only, and it took about 0.3 dB off the gain step.
    ring = [r for r in cas.li if r[2] - r[0] > 5 and r[3] < cas.diff[1]][0]
    pads_low = min(r[1] for r in cas.li if r[1] > cas.diff[3] and r[2] - r[0] < 1.0)
    for index, gate in enumerate(sorted(cas.gates)):
        middle = cas_x + (gate[0] + gate[2]) / 2 + (0.055 if index % 2 == 0 else -0.055)
        sheet.shape(LI, middle - 0.085, cas_y + ring[3], middle + 0.085, cas_y + pads_low - 0.17)

    # x bus above the cascode, collecting its sources and the CS drains
    xs = [cas_x + center(strip)[0] for strip in cas.strips]
    f.x_bus = (xs[0] - STRIP / 2, cas_top - 0.3, xs[-1] + STRIP / 2, cas_top + 0.5)
    sheet.rect(2, *f.x_bus)
    for index in range(len(cas.strips)):
        source = index % 2 == 0
        middle, low, high = strip_vias(sheet, cas, cas_x, cas_y, index, REACH_CAS, source)
        if source:
            sheet.rect(2, middle - STRIP / 2, low, middle + STRIP / 2, f.x_bus[3])
        else:
            sheet.rect(2, middle - STRIP / 2, -BUS + 0.3, middle + STRIP / 2, high)

    # cascode gate lines above the x bus; the tap onto one of them is drawn per cell
    f.vcas_y = f.x_bus[1] + LINE / 2
    f.vdd_y = f.vcas_y + LINE + 0.45
    f.strap = (cas_x + cas.box[0] + 0.25, cas_x + cas.box[0] + 0.55)
    f.cg_pad = (f.strap[0] - 0.2, f.strap[1] + 0.1)
    bar = gate_bar(sheet, cas.top_pads, cas_x, cas_y, f.strap[0], f.strap[1])
    sheet.rect(1, f.strap[0], bar[1], f.strap[1], f.vdd_y + LINE / 2)

    # cascode guard ring to VSS along the right side, up to the CS ring
    right_guard = shift(cas.guard, cas_x, cas_y)
    vss_strap = (right_guard[0] - 0.05, right_guard[2] + 0.05)

    # common source above, its drains down to the x bus and its sources up to VSS
    cs_x = cas_x + cas.box[2] - cs.box[2]
    cs_y = cas_top + THIN_TO_THICK - cs.box[1]
    sheet.place(cs, cs_x, cs_y)
    for index in range(len(cs.strips)):
        source = index % 2 == 0
        middle, low, high = strip_vias(sheet, cs, cs_x, cs_y, index, REACH_CS, source)
        if not source:
            sheet.rect(2, middle - STRIP / 2, f.x_bus[1] + 0.2, middle + STRIP / 2, high)
    cs_guard = shift(cs.guard, cs_x, cs_y)
    sheet.rect(1, vss_strap[0], right_guard[1], vss_strap[1], cs_guard[3])

    # CS gate: both pad rows joined by a strap on the left, G2 tapped at its top
    g_strap = (cs_x + cs.box[0] + 0.1, cs_x + cs.box[0] + 0.4)
    top_bar = gate_bar(sheet, cs.top_pads, cs_x, cs_y, g_strap[0], g_strap[1])
    low_bar = gate_bar(sheet, cs.bottom_pads, cs_x, cs_y, g_strap[0], g_strap[1])
    sheet.rect(1, g_strap[0], low_bar[1], g_strap[1], top_bar[3])
    g_tap = (g_strap[1] - 0.8, top_bar[3] - 0.37, g_strap[1] - 0.4, top_bar[3])
    sheet.rect(1, g_tap[0], g_tap[1], g_strap[1], g_tap[3])
    sheet.stack(1, 2, *g_tap)
    sheet.cuts(2, *g_tap)

    # C_H left of the CS, clear of the G2 tap and of the VCAS_SW line
    capm_bottom = f.vcas_y + LINE / 2 + MIM_KEEPOUT
    ch_x = min(CH_LEFT, g_tap[0] - 0.45 - (ch.box[2] - ch.box[0])) - ch.box[0]
    ch_y = capm_bottom - ch.capm[1]
    sheet.place(ch, ch_x, ch_y)
    ch_box = shift(ch.box, ch_x, ch_y)
    top_plate = shift(ch.top, ch_x, ch_y)
    capm = shift(ch.capm, ch_x, ch_y)

    # bottom plate down onto the VDD line, top plate out to the column channel
    # and down it to the DRN bus
    sheet.rect(3, ch_box[0], f.vdd_y - LINE / 2, ch_box[2], ch_box[1])
    sheet.rect(4, 0, top_plate[1], top_plate[0] + 0.3, top_plate[3])
    sheet.rect(4, 0, -BUS, 0.8, top_plate[3])

    # top edge: VSS line over the CS ring, G2 line above the C_H
    f.height = snap(max(capm[3] + MIM_KEEPOUT + 0.3, cs_guard[3] + RAIL + 0.2))
    # The ring's metal is widened over the VSS strap, which ends 0.07 um past the
    # ring. Otherwise the strap's end leaves a notch under the VSS line that
    # breaks met1.3a once the line is within 0.28 um of the ring, as it is when
    # the CS rather than C_H sets the cell height.
    sheet.rect(1, cs_guard[0], cs_guard[1], max(cs_guard[2], vss_strap[1]), f.height - RAIL + 0.2)
    for index in range(0, len(cs.strips), 2):
        middle = cs_x + center(cs.strips[index])[0]
        top = cs_y + cs.strips[index][3]
        sheet.rect(2, middle - STRIP / 2, top - REACH_CS, middle + STRIP / 2, f.height - RAIL + 0.2)
    sheet.rect(3, g_tap[0], g_tap[1], g_tap[2], f.height)

    # ties from the VSS line up to its metal 4, beside the G2 line
    tie = (cs_x - 1.0, f.height - RAIL, cs_x + 2.0, f.height - 0.6)
    sheet.rect(3, *tie)
    sheet.cuts(2, *tie)
    sheet.cuts(3, *tie)

    f.width = snap(max(f.x_bus[2], vss_strap[1]) + 1.5 + TRUNK / 2)
    f.bus_end = f.width - TRUNK / 2 - MET5_SPACE
    f.cs_y = cs_y
    return cell, f


def tie_off(sheet, mos, x, y):
    """Ties every terminal of a dummy to its guard ring; returns the VSS plate on metal 2."""
    guard = guard_pad(sheet, shift(mos.guard, x, y))
    low_bar = gate_bar(sheet, mos.bottom_pads, x, y, guard[0], guard[2])
    sheet.rect(1, low_bar[0], guard[1], low_bar[2], low_bar[3])
    gate_bar(sheet, mos.top_pads, x, y, guard[0], guard[2])
    for index in range(len(mos.strips)):
        strip_vias(sheet, mos, x, y, index, 100, True)
    plate = (guard[0], guard[1], guard[2], y + mos.diff[3])
    sheet.rect(2, *plate)
    sheet.cuts(1, *guard)
    return plate


def draw_dummy(library, cs, cas, f):
    """Row-end dummies of both devices, every terminal on VSS; x = 0 at the array edge."""
    cell = library.new_cell("jd_dummy")
    sheet = Sheet(cell)
    x = 1.5 - min(cs.box[0], cas.box[0])
    cas_y = f.cas_middle - center(cas.box)[1]
    sheet.place(cs, x, f.cs_y)
    sheet.place(cas, x, cas_y)
    f.dummy_width = snap(x + max(cs.box[2], cas.box[2]) + 1.0)
    for mos, y in ((cs, f.cs_y), (cas, cas_y)):
        plate = tie_off(sheet, mos, x, y)
        sheet.rect(2, plate[0], plate[1], f.dummy_width, plate[1] + 0.6)
    return cell


class Slot:
    """Maps frame coordinates into the top cell for one grid position.

    Columns 0 and 2 and rows 0 and 2 are mirrored, so that each pair of
    neighbours shares the channel between them. Columns -1 and 4 hold the
    dummies.
    """

    def __init__(self, f, row, column):
        self.sx = 1 if column in (1, 3, 4) else -1
        self.sy = 1 if row in (1, 3) else -1
        self.x = {-1: -2, 0: -1, 1: -1, 2: 1, 3: 1, 4: 2}[column] * f.width
        self.y = (-1 if row < 2 else 1) * f.height

    def reference(self, cell):
        rotation = math.pi if self.sx < 0 else 0
        reflect = (self.sx < 0) != (self.sy < 0)
        return gdstk.Reference(cell, (snap(self.x), snap(self.y)), rotation=rotation, x_reflection=reflect)

    def at(self, x, y):
        return (self.x + self.sx * x, self.y + self.sy * y)

    def rect(self, x0, y0, x1, y1):
        a, b = self.at(x0, y0), self.at(x1, y1)
        return (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))


def draw_array(sheet, unit, dummy, f):
    w, h = f.width, f.height
    for row in range(4):
        for column in range(-1, 5):
            sheet.cell.add(Slot(f, row, column).reference(dummy if column in (-1, 4) else unit))

    f.left = -2 * w - f.dummy_width
    f.right = 2 * w + f.dummy_width
    f.vss_spines = ((f.left - SPINE, f.left), (f.right, f.right + SPINE))
    f.g2_spine = (f.left - SPINE - 1.0, f.left - SPINE - 0.4)
    f.vdd_spine = (f.g2_spine[0] - 2.5, f.g2_spine[0] - 0.5)
    f.vcas_spine = (f.right + SPINE + 0.6, f.right + SPINE + 2.6)
    f.top = 2 * h + RAIL
    f.bottom = -2 * h - RAIL

    # cascode gate lines; each cell taps the VDD line or the VCAS_SW line
    for row in range(4):
        slot = Slot(f, row, 1)
        vdd = slot.at(0, f.vdd_y)[1]
        vcas = slot.at(0, f.vcas_y)[1]
        sheet.rect(3, f.vdd_spine[0], vdd - LINE / 2, 2 * w - 0.5, vdd + LINE / 2)
        sheet.cuts(3, f.vdd_spine[0], vdd - LINE / 2, f.vdd_spine[1], vdd + LINE / 2)
        sheet.rect(3, -2 * w + 0.5, vcas - LINE / 2, f.vcas_spine[1], vcas + LINE / 2)
        sheet.cuts(3, f.vcas_spine[0], vcas - LINE / 2, f.vcas_spine[1], vcas + LINE / 2)
    for row in range(4):
        for column in range(4):
            slot = Slot(f, row, column)
            line = f.vdd_y if (row, column) in ALWAYS_ON else f.vcas_y
            pad = slot.rect(f.cg_pad[0], line - 0.25, f.cg_pad[1], line + 0.25)
            sheet.stack(1, 2, *pad)
            sheet.cuts(2, *pad)

    # x nets of cells 1 and 16 under their schematic names, for the benches
    # that probe them
    x_label = center(f.x_bus)
    sheet.label(2, "xc1_x", *Slot(f, 1, 1).at(*x_label))
    sheet.label(2, "xc16_x", *Slot(f, 0, 0).at(*x_label))

    # VSS and G2 lines along the top edges, with VSS on metal 4 over G2
    for y in (-2 * h, 0, 2 * h):
        sheet.stack(1, 2, f.left, y - RAIL, f.right, y + RAIL)
        sheet.rect(1, f.vss_spines[0][0], y - RAIL, f.vss_spines[1][1], y + RAIL)
        sheet.rect(2, f.vss_spines[0][0], y - RAIL, f.vss_spines[1][1], y + RAIL)
        sheet.rect(4, f.vss_spines[0][0], y - RAIL, f.vss_spines[1][1], y + RAIL)
        sheet.rect(3, f.g2_spine[0], y - 0.3, 2 * w - 5, y + 0.3)
        sheet.cuts(3, f.g2_spine[0], y - 0.3, f.g2_spine[1], y + 0.3)
    for x0, x1 in f.vss_spines:
        sheet.stack(1, 2, x0, f.bottom, x1, f.top)
    sheet.rect(4, f.g2_spine[0], -2 * h - 0.3, f.g2_spine[1], 2 * h + 0.3)
    sheet.label(2, "VSS", sum(f.vss_spines[0]) / 2, f.top - 1)

    # DRN: a bus in each row channel, fed at the column channels by an H of
    # metal 5 whose trunk leaves the centre upward
    for y in (-h, h):
        for side in (-1, 1):
            x0, x1 = side * w - f.bus_end, side * w + f.bus_end
            for level in range(2, 6):
                sheet.rect(level, x0, y - BUS, x1, y + BUS)
            for level in range(2, 5):
                sheet.cuts(level, x0, y - BUS, x1, y + BUS)
    for x in (-w, w):
        sheet.rect(5, x - LEVEL2 / 2, -h - BUS, x + LEVEL2 / 2, h + BUS)
    sheet.rect(5, -w - LEVEL2 / 2, -CENTER / 2, w + LEVEL2 / 2, CENTER / 2)
    f.drn_top = f.top + 3.0
    sheet.rect(5, -TRUNK / 2, 0, TRUNK / 2, f.drn_top)
    sheet.label(5, "DRN", 0, f.drn_top - TRUNK / 2)


def draw_rsw(sheet, f, mos, x, y, vss):
    """jd_rsw in a row, n1 p1 (thin) then p2 n2 (thick), guard rings' bottom at y.

    Sources run down to a bus along the guard rings, drains up; the gates of
    each inverter share a strap between its two devices. Returns the x span
    of the VDD drop to the bottom line.
    """
    devices = {"n1": mos["xn1"], "p1": mos["xp1"], "p2": mos["xp2"], "n2": mos["xn2"]}
    gaps = {"p1": 1.2, "p2": 2.5, "n2": 2.0}
    xs, edge = {}, x
    for name, device in devices.items():
        edge += gaps.get(name, 0)
        xs[name] = edge - device.box[0]
        edge = xs[name] + device.box[2]
    ys = {name: y - center(device.guard)[1] for name, device in devices.items()}
    for name, device in devices.items():
        sheet.place(device, xs[name], ys[name])

    low = (y - 0.66, y + 0.16)
    small = max(ys[name] + devices[name].diff[3] for name in ("n1", "p1")) + 0.3
    large = max(ys[name] + devices[name].diff[3] for name in ("p2", "n2")) + 0.3
    rangeb = (small, small + 0.7)
    vcas = (large, large + 0.7)

    spans, guards = {}, {}
    for name, device in devices.items():
        top = rangeb[0] if name in ("n1", "p1") else vcas[0]
        middles = []
        for index in range(len(device.strips)):
            source = index % 2 == 0
            middle, low_via, high_via = strip_vias(sheet, device, xs[name], ys[name], index, 100, True)
            if source:
                sheet.rect(2, middle - STRIP / 2, low[0], middle + STRIP / 2, high_via)
            else:
                sheet.rect(2, middle - STRIP / 2, low_via, middle + STRIP / 2, top + 0.3)
            middles.append(middle)
        guards[name] = guard_pad(sheet, shift(device.guard, xs[name], ys[name]))
        sheet.cuts(1, *guards[name])
        spans[name] = (min(middles) - STRIP / 2, max(middles) + STRIP / 2)

    # gate straps: RANGE between n1 and p1, rangeb between p2 and n2
    def straps(first, second):
        middle = xs[first] + devices[first].box[2] + gaps[second] / 2
        strap = (middle - 0.15, middle + 0.15)
        rows = []
        for name in (first, second):
            device = devices[name]
            for pads in (device.top_pads, device.bottom_pads):
                if pads:
                    rows.append(gate_bar(sheet, pads, xs[name], ys[name], *strap))
        sheet.rect(1, strap[0], min(r[1] for r in rows), strap[1], max(r[3] for r in rows))
        return strap, rows

    range_strap, rows = straps("n1", "p1")
    sheet.label(1, "RANGE", sum(range_strap) / 2, center(rows[0])[1])
    rangeb_strap, _ = straps("p2", "n2")

    # rangeb: drains of the first inverter over to the gates of the second
    sheet.rect(2, spans["n1"][0], rangeb[0], spans["p1"][1], rangeb[1])
    pad = (rangeb_strap[0] - 0.2, rangeb[0], rangeb_strap[1] + 0.2, rangeb[1])
    sheet.stack(1, 3, *pad)
    sheet.rect(3, spans["p1"][0], rangeb[0], pad[2], rangeb[1])
    sheet.cuts(2, spans["p1"][0], rangeb[0], spans["p1"][1], rangeb[1])

    # VCAS_SW: drains of the second inverter, over to the spine on metal 4
    sheet.rect(2, spans["p2"][0], vcas[0], spans["n2"][1], vcas[1])
    tap = (spans["p2"][0], vcas[0], spans["p2"][0] + 1.0, vcas[1] + 0.3)
    sheet.stack(2, 4, *tap)
    sheet.rect(4, f.vcas_spine[0], tap[1], tap[2], tap[3])

    # VSS: n1 onto the spine on metal 2, n2 joined to it on metal 3 below the buses
    sheet.rect(2, vss[0], low[0], guards["n1"][2], low[1])
    sheet.rect(2, guards["n2"][0], low[0], guards["n2"][2], low[1])
    link = (low[0] - 1.6, low[0] - 0.6)
    for name in ("n1", "n2"):
        sheet.rect(2, spans[name][0], link[0], spans[name][1], low[1])
        sheet.stack(2, 3, spans[name][0], link[0], spans[name][1], link[1])
    sheet.rect(3, spans["n1"][0], link[0], spans["n2"][1], link[1])

    # VDD: sources of both PMOS, down to the bottom line on metal 4
    sheet.rect(2, guards["p1"][0], low[0], guards["p2"][2], low[1])
    drop = (spans["p1"][1] + 0.5, spans["p1"][1] + 1.5)
    sheet.stack(2, 4, drop[0], low[0], drop[1], low[1])
    sheet.rect(4, drop[0], f.vdd_bottom, drop[1], low[1])
    return drop


def mim_place(sheet, cap, top, right=None, left=None, mirror=False):
    """Places a MIM by one side and its top edge; returns its top plate, box and capm.

    Mirrored, its bottom-plate contacts are on the left and the top plate can
    be led out to the right.
    """
    def moved(rect, x, y):
        if mirror:
            rect = (-rect[2], rect[1], -rect[0], rect[3])
        return shift(rect, x, y)

    box = moved(cap.box, 0, 0)
    x = right - box[2] if right is not None else left - box[0]
    y = top - box[3]
    sheet.place(cap, x, y, mirror)
    return moved(cap.top, x, y), moved(cap.box, x, y), moved(cap.capm, x, y)


def bottom_to_vss(sheet, box, capm, spine):
    """Drops a bottom plate to metal 2 on its contact side and leads it to a VSS spine."""
    if box[2] - capm[2] > capm[0] - box[0]:
        pad = (capm[2] + 0.2, box[1] + 0.3, box[2] - 0.1, box[1] + 1.3)
    else:
        pad = (box[0] + 0.1, box[1] + 0.3, capm[0] - 0.2, box[1] + 1.3)
    sheet.rect(2, min(pad[0], spine[0]), pad[1], max(pad[2], spine[1]), pad[3])
    sheet.cuts(2, *pad)


def draw_left(sheet, f, rb, mim):
    vss = f.vss_spines[0]

    # VDD to VSS MIM at the top, and the VDD spine
    plate, box, capm = mim_place(sheet, mim["xcon"], f.top, right=f.vdd_spine[0] - 1.6, mirror=True)
    sheet.rect(4, plate[2] - 0.5, plate[1], f.vdd_spine[1], plate[3])
    bottom_to_vss(sheet, box, capm, vss)
    f.vdd_bottom = f.bottom - 3.0
    sheet.rect(4, f.vdd_spine[0], f.vdd_bottom - 0.5, f.vdd_spine[1], max(f.top, plate[3]))
    sheet.label(4, "VDD", sum(f.vdd_spine) / 2, f.bottom)
    below = box[1] - 1.5

    # Rb, its top end on the G2 spine at the middle
    rb_x = f.vdd_spine[0] - 1.5 - rb.box[2]
    rb_y = -center(rb.top_end)[1]
    sheet.place(rb, rb_x, rb_y)
    top_end = shift(rb.top_end, rb_x, rb_y)
    sheet.stack(1, 3, *top_end)
    sheet.rect(3, top_end[0], -0.3, f.g2_spine[1], 0.3)
    sheet.label(3, "G2", center(top_end)[0], 0)

    # its substrate ring onto the VSS spine on metal 2
    guard = guard_pad(sheet, shift(rb.guard, rb_x, rb_y))
    sheet.rect(2, guard[0], guard[1], vss[1], guard[3])
    sheet.cuts(1, *guard)

    # VBN: bottom end of Rb and the top plates of the two filter MIMs left of it
    bottom_end = shift(rb.bottom_end, rb_x, rb_y)
    sheet.stack(1, 4, *bottom_end)
    vbn_bar = (rb_x + rb.box[0] - 2.0, rb_x + rb.box[0] - 1.0)
    sheet.rect(4, vbn_bar[0], bottom_end[1], bottom_end[2], bottom_end[3])
    top, highest = below, bottom_end[3]
    for name in ("xcbn1", "xcbn2"):
        plate, box, capm = mim_place(sheet, mim[name], top, right=vbn_bar[0] - 1.0, mirror=True)
        sheet.rect(4, plate[2] - 0.5, plate[1], vbn_bar[1], plate[3])
        bottom_to_vss(sheet, box, capm, vss)
        highest = max(highest, plate[3])
        top = box[1] - 1.5
    sheet.rect(4, vbn_bar[0], bottom_end[1], vbn_bar[1], highest)
    sheet.label(4, "VBN", sum(vbn_bar) / 2, bottom_end[1])


def draw_right(sheet, f, mos, mim):
    vss = f.vss_spines[1]

    # VCAS_SW to VSS MIMs right of the spine
    top = f.top
    for name in ("xcsw1", "xcsw2", "xcsw3"):
        plate, box, capm = mim_place(sheet, mim[name], top, left=f.vcas_spine[1] + 1.6)
        sheet.rect(4, f.vcas_spine[0], plate[1], plate[0] + 0.5, plate[3])
        bottom_to_vss(sheet, box, capm, vss)
        top = box[1] - 1.5

    # range switch below them, fed with VDD along the bottom
    drop = draw_rsw(sheet, f, mos, f.vcas_spine[1] + 2.0, f.bottom + 1.0, vss)
    sheet.rect(4, f.vdd_spine[0], f.vdd_bottom - 0.5, drop[1], f.vdd_bottom + 0.5)
    sheet.rect(4, f.vcas_spine[0], f.bottom - 1.0, f.vcas_spine[1], f.top)
    sheet.label(4, "VCAS_SW", sum(f.vcas_spine) / 2, f.top - 1.0)


def main():
    os.makedirs(OUT, exist_ok=True)
    sizes = read_sizes()
    devices = {}
    for name, (kind, size) in sizes.items():
        devices["jd_" + name] = (kind, size, OPTIONS.get(name, {}))
    for name in ("xcs", "xcas"):
        kind, size = sizes[name]
        finger = {"w": size["w"] / size["nf"] * 2, "l": size["l"], "nf": 2}
        devices["jd_" + name + "_dummy"] = (kind, finger, {})
    cells = generate(devices)

    library = gdstk.Library("jd_array", unit=1e-6, precision=1e-9)
    for cell in cells.values():
        library.add(cell)
    mos = {name: Mos(cells["jd_" + name])
           for name in ("xcs", "xcas", "xcs_dummy", "xcas_dummy", "xp1", "xn1", "xp2", "xn2")}
    mim = {name: Mim(cells["jd_" + name]) for name in sizes if sizes[name][0] == "cap_mim_m3_1"}
    rb = Res(cells["jd_xrb"])

    unit, frame = draw_unit(library, mos["xcs"], mos["xcas"], mim["xch"])
    dummy = draw_dummy(library, mos["xcs_dummy"], mos["xcas_dummy"], frame)
    sheet = Sheet(library.new_cell("jd_array"))
    draw_array(sheet, unit, dummy, frame)
    draw_left(sheet, frame, rb, mim)
    draw_right(sheet, frame, mos, mim)
    library.write_gds(GDS)
    print(f"wrote {os.path.relpath(GDS, ROOT)}")


if __name__ == "__main__":
    main()
