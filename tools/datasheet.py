# Generates doc/datasheet.md from the output folders of signoff run (both configurations) and the records under runs/.
"""Usage: python3 tools/datasheet.py [RUN] [ARRAY_RUN] [OUT]

RUN is the output folder of `signoff run signoff/jewel_drive.toml` (default
build/signoff/jewel_drive), ARRAY_RUN that of signoff/jd_array.toml (default
build/signoff/jd_array) and OUT the datasheet (default doc/datasheet.md).
"""

import csv
import importlib.util
import json
import os
import re
import sys
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from jdmeas.spice import deck_params  # noqa: E402
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
TEST_RUN = "`make test` (signoff run)"
EXTRACTED = "extracted array"
MODEL = "model"

# Under this, most of the two-tone envelope lies below the lowest drive step
# of the block runs, where the model holds that step's gain.
IMD3_LOWEST_DBM = -6


class DatasheetError(RuntimeError):
    pass


def read_figures(folder):
    """Every 'name = number' line of a run folder's logs, name to a list of values in order."""
    figures = {}
    found = False
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
    return figures


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.cache = {}

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.cache:
            path = os.path.join(self.folder, "spec", bench, corner)
            if not os.path.isdir(path):
                raise DatasheetError(f"{path}: no such run folder")
            self.cache[key] = read_figures(path)
        return self.cache[key]

    def values(self, bench, name, corner):
        figures = self.figures(bench, corner)
        if name not in figures:
            raise DatasheetError(f"{self.folder}/spec/{bench}/{corner}: {name} was not printed")
        return figures[name]

    def one(self, bench, name, corner):
        return self.values(bench, name, corner)[0]


def number(value, digits=2):
    return f"{value:.{digits}f}"


def characteristic(run, label, conditions, bench, name, limit, unit, source, typical="first",
                   corners=CORNERS, digits=2, run_name=TEST_RUN, least=None, greatest=None):
    """A row of the electrical table: least and greatest over the corners, and the value at tt.

    least and greatest name other figures of the bench for the two ends, where
    the bench prints them apart (the low range's band edges).
    """
    def every(figure):
        values = []
        for corner in corners:
            values += run.values(bench, figure, corner)
        return values

    at_tt = run.values(bench, name, "tt")
    pick = {"first": at_tt[0], "middle": at_tt[len(at_tt) // 2], "min": min(at_tt), "max": max(at_tt)}
    cells = [label, conditions, number(min(every(least or name)), digits), number(pick[typical], digits),
             number(max(every(greatest or name)), digits), limit, unit, source, run_name]
    if len(corners) == 1:
        cells[2] = cells[4] = ""
    return "| " + " | ".join(cells) + " |"


def load_post(bench):
    spec = importlib.util.spec_from_file_location(f"{bench}_post", os.path.join(ROOT, "benches", f"{bench}_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_stress():
    return load_post("p1db").STRESS


def run_params(run, bench, names):
    """The .param values of a bench's deck as run at tt, which must give every one of names."""
    deck = os.path.join(run.folder, "spec", bench, "tt", "run.sp")
    if not os.path.isfile(deck):
        raise DatasheetError(f"{deck}: no such file")
    params = deck_params(deck)
    missing = [name for name in names if name not in params]
    if missing:
        raise DatasheetError(f"{deck}: no .param {and_list(missing)}")
    return params


def power_up(run):
    """Conditions of the power-up gain row, and the sentence on when that gain has settled."""
    start = min(run.one("function", "read_start_ns", corner) for corner in CORNERS)
    stop = max(run.one("function", "read_stop_ns", corner) for corner in CORNERS)
    settled, corner = worst_corner(run, "function", "settled_ns")
    params = run_params(run, "function", ("tramp", "trf"))
    conditions = f"high range, 2.0 GHz, read {start:.0f} to {stop:.0f} ns after the supply starts to rise"
    sentence = (
        f"The bias core starts with the supply (the bias start-up row), but G1 and G2 charge through their bias "
        f"resistors, so the gain settles only some hundreds of ns later. In `function` (extracted array), with a "
        f"{params['tramp'] * 1e9:.0f} ns supply ramp and the tone from {params['trf'] * 1e9:.0f} ns, the output stays "
        f"within {load_post('function').STARTUP_BAND_DB} dB of its reading from {settled:.0f} ns after the supply "
        f"starts to rise at {corner} ({run.one('function', 'settled_ns', 'tt'):.0f} ns at tt). A burst that starts "
        f"sooner may have less gain than this table gives. No run has started the tone with the supply.")
    return conditions, sentence


STRESS_NAMES = {
    "cell_cs_vds": "always-on cell, CS Vds (nfet_01v8)",
    "cell_cs_vgs": "array cell, CS Vgs (every cell)",
    "cell_cs_vgd": "always-on cell, CS Vgd",
    "cell_cas_vds_on": "always-on cell, cascode Vds (nfet_g5v0d10v5)",
    "cell_cas_vdg_on": "always-on cell, cascode Vdg",
    "cell_cas_vdg_sw": "switched cell, cascode Vdg",
    "cell_cas_vgs_on": "always-on cell, cascode Vgs",
    "mim_ch": "C_H (DRN to VDD)",
    "mim_tank": "2 f0 trap MIM",
    "mim_out": "series output MIM",
    "mim_stab": "jd_stab MIM",
    "mim_decoupling": "VDD decoupling",
    "mim_vddp": "VDDP decoupling",
    "mim_vcas_sw": "VCAS_SW decoupling",
    "predrv_cs_vds": "pre-driver CS Vds (nfet_01v8)",
    "predrv_cs_vgs": "pre-driver CS Vgs",
    "predrv_cs_vgd": "pre-driver CS Vgd",
    "predrv_cas_vds": "pre-driver cascode Vds (nfet_g5v0d10v5)",
    "predrv_cas_vdg": "pre-driver cascode Vdg",
    "predrv_cas_vgs": "pre-driver cascode Vgs",
    "mim_cc": "pre-driver DC block",
    "mim_cf": "pre-driver feedback MIM",
    "rsw_n_vds": "range switch, NMOS Vds",
    "rsw_n_vdg": "range switch, NMOS Vdg",
    "rsw_p_vsd": "range switch, PMOS Vsd",
    "cell_cs_vds_sw": "switched cell, CS Vds",
    "cell_cs_vgd_sw": "switched cell, CS Vgd",
    "cell_cas_vds_sw": "switched cell, cascode Vds",
    "cell_cas_vgs_sw": "switched cell, cascode Vgs",
}


def worst_corner(run, bench, name):
    """Largest value of a figure over the corners, and its corner (the first one on a tie)."""
    return max(((run.one(bench, name, corner), corner) for corner in CORNERS), key=lambda pair: pair[0])


def stress_table(run):
    """Each device's peak over the whole stepped drive of p1db at the worst corner, and the top of that drive."""
    params = run_params(run, "p1db", ("pstart",))
    top = min(run.one("p1db", "stress_pin_top_dbm", corner) for corner in CORNERS)
    rows = ["| device or MIM | rating (V) | peak, worst corner (V) | least margin in this table (V) |",
            "|---|---|---|---|"]
    peaks = []
    for name, rating, _, _ in load_stress():
        peak, corner = worst_corner(run, "p1db", f"peak_{name}_v")
        rows.append(f"| {STRESS_NAMES[name]} | {rating} | {number(peak)} ({corner}) | {number(rating - peak)} |")
        peaks.append((STRESS_NAMES[name], peak, rating, corner))
    # the first on a tie, as the table lists them
    label, peak, rating, corner = min(peaks, key=lambda entry: entry[2] - entry[1])
    text = (f"Peak voltage across each device and MIM, extracted array, over the whole stepped drive of `p1db` ({TEST_RUN}), at "
            f"2.0 GHz in the high range from {params['pstart']:+.0f} dBm up to {top:+.0f} dBm available, at each "
            f"of the four corners; each row gives the worst corner and names it. {top:+.0f} dBm available is the "
            f"highest input power that this table covers. The closest to its rating is the {label}, "
            f"{number(peak, 3)} V against {rating} V at {corner}.")
    return text, "\n".join(rows)


def imd3_table(run):
    rows = {}
    for corner in CORNERS:
        path = os.path.join(run.folder, "spec", "model", corner, "model_imd3.csv")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file")
        with open(path) as handle:
            for record in csv.DictReader(handle):
                rows.setdefault(float(record["pout_tone_dbm"]), {})[corner] = float(record["imd3_dbc"])
    lines = ["| output per tone (dBm) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for tone in sorted(rows):
        if tone % 2 or tone < IMD3_LOWEST_DBM:
            continue
        cells = [number(rows[tone][corner], 1) if corner in rows[tone] else "beyond the curve"
                 for corner in CORNERS]
        lines.append(f"| {tone:.0f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# package model
NH_PER_MM = 1.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")
SIGNAL_PINS = [("RFIN", "RFIN", "RFIN_D"), ("RFOUT", "RFOUT", "RFOUT_D"), ("RANGE", "RANGE", "RANGE_D"),
               ("VDD", "SUP", "VDD_D")]
GROUND_PINS = [("VSSO", "VSSO_D"), ("VSS", "VSS_D")]
PADDLE = "paddle"


class Package:
    def __init__(self, path):
        self.path = path
        self.ports = []
        self.defaults = {}
        self.inductors = {}
        self.resistors = {}
        self.couplings = {}
        self.read()

    def read(self):
        if not os.path.isfile(self.path):
            raise DatasheetError(f"{self.path}: no such package model")
        with open(self.path) as handle:
            lines = handle.read().splitlines()

        # SPICE continuation lines belong to the line above
        statements = []
        for line in lines:
            line = re.split(r"[$;]", line, maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:].strip()
            else:
                statements.append(line)

        inside = False
        for statement in statements:
            words = statement.split()
            first = words[0].lower()
            if first == ".subckt" and len(words) > 1 and words[1].lower() == "jd_package":
                inside = True
                self.ports = [word.lower() for word in words[2:] if "=" not in word]
                self.defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            elif first.startswith(".ends"):
                if inside:
                    break
            elif inside:
                self.element(words)
        if not self.ports:
            raise DatasheetError(f"{self.path}: no .subckt jd_package")

    def element(self, words):
        name = words[0].lower()
        if name[0] in "lr" and len(words) >= 4:
            value = self.value(name, words[3])
            table = self.inductors if name[0] == "l" else self.resistors
            table[name] = (words[1].lower(), words[2].lower(), value)
        elif name[0] == "k" and len(words) >= 4:
            self.couplings[name] = (words[1].lower(), words[2].lower(), self.value(name, words[3]))

    def value(self, name, word):
        word = word.lower().strip("{}'")
        factors = word.split("*")

        # An inductance without the sweep's factor would silently stay put in
        # ground_sweep. On-die routes (lroute...) are not part of the package and
        # have their own sweep parameter.
        if name[0] == "l" and not name.startswith("lroute"):
            if "lscale" not in factors:
                raise DatasheetError(f"{self.path}: {name} is not scaled by lscale")
            factors.remove("lscale")
        factors = [self.defaults.get(factor, factor) for factor in factors]
        match = SPICE_VALUE.fullmatch(factors[0]) if len(factors) == 1 else None
        if not match:
            raise DatasheetError(f"{self.path}: {name} has a value that is not a number: {word}")
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)

    def touching(self, table, node, skip=()):
        return [name for name, (one, two, _) in table.items() if node in (one, two) and name not in skip]

    def far(self, table, name, node):
        one, two, _ = table[name]
        return two if one == node else one

    def series(self, inductor, start, end):
        """The resistor that takes a bond from its far node to the node end."""
        node = self.far(self.inductors, inductor, start)
        resistors = [name for name in self.touching(self.resistors, node)
                     if self.far(self.resistors, name, node) == end]
        others = self.touching(self.inductors, node, skip=(inductor,))
        if len(resistors) != 1 or others:
            raise DatasheetError(f"{self.path}: {inductor} does not reach {end} through one resistor")
        return self.resistors[resistors[0]][2]

    def port(self, name):
        if name.lower() not in self.ports:
            raise DatasheetError(f"{self.path}: jd_package has no port {name}")
        return name.lower()


Pin = namedtuple("Pin", "name lead_h bonds resistances pads", defaults=(None,))


def package_pins(package):
    pins = []
    for name, board, die in SIGNAL_PINS:
        board, die = package.port(board), package.port(die)
        leads = package.touching(package.inductors, board)
        if len(leads) != 1:
            raise DatasheetError(f"{package.path}: {name} has {len(leads)} leads where one was expected")
        node = package.far(package.inductors, leads[0], board)
        bonds = package.touching(package.inductors, node, skip=leads)
        if not bonds:
            raise DatasheetError(f"{package.path}: {name} has no bond")
        resistances = [package.series(bond, node, die) for bond in bonds]
        pins.append(Pin(name, package.inductors[leads[0]][2], bonds, resistances))

    for name, die in GROUND_PINS:
        die = package.port(die)
        bonds, resistances = [], []
        for first in package.touching(package.inductors, die):
            if not first.startswith("lroute"):
                bonds.append(first)
                resistances.append(package.series(first, die, PADDLE))
                continue

            # bonds reached through an on-die route and its resistor
            middle = package.far(package.inductors, first, die)
            ends = package.touching(package.resistors, middle)
            if len(ends) != 1 or len(package.touching(package.inductors, middle)) != 1:
                raise DatasheetError(f"{package.path}: {first} does not lead through one resistor")
            edge = package.far(package.resistors, ends[0], middle)
            for bond in package.touching(package.inductors, edge):
                bonds.append(bond)
                resistances.append(package.series(bond, edge, PADDLE))
        if not bonds:
            raise DatasheetError(f"{package.path}: {name} has no downbond")
        pads = []
        for bond in bonds:
            digits = re.search(r"(\d+)$", bond)
            if not digits:
                raise DatasheetError(f"{package.path}: downbond {bond} does not end in its pad number")
            pads.append(int(digits.group(1)))
        pins.append(Pin(name, None, bonds, resistances, pads))

    vias = package.touching(package.inductors, PADDLE)
    if len(vias) != 1:
        raise DatasheetError(f"{package.path}: the paddle has {len(vias)} inductors to the board where one "
                             "was expected")
    resistance = package.series(vias[0], PADDLE, "0")
    pins.append(Pin("paddle to board ground", None, vias, [resistance]))

    known = {bond for pin in pins for bond in pin.bonds}
    for name, (one, two, _) in package.couplings.items():
        if one not in known or two not in known:
            raise DatasheetError(f"{package.path}: {name} couples an inductor that is not a bond")
    return pins


def check_couplings(package, pins):
    """Hold the ground downbonds' K to Neumann's formula at their pad distance."""
    spec = importlib.util.spec_from_file_location("package_coupling",
                                                  os.path.join(ROOT, "tools", "package_coupling.py"))
    formula = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(formula)

    pad = {bond: number for pin in pins if pin.pads for bond, number in zip(pin.bonds, pin.pads)}
    for name, (one, two, k) in package.couplings.items():
        if one in pad and two in pad:
            length_mm = package.inductors[one][2] * 1e9 / NH_PER_MM
            expected = formula.coupling(abs(pad[one] - pad[two]) * formula.PITCH_MM, length_mm)
            if abs(k - expected) > 0.0006:
                raise DatasheetError(f"{package.path}: {name} is {k} but tools/package_coupling.py gives "
                                     f"{expected:.3f} for pads {pad[one]} and {pad[two]}")
    return formula


def plain(value, digits=3):
    text = f"{value:.{digits}f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def spread(values, digits=3):
    low, high = plain(min(values), digits), plain(max(values), digits)
    return low if low == high else f"{low} to {high}"


def pad_list(pads):
    pads = sorted(pads)
    if len(pads) == 1:
        return f"pad {pads[0]}"
    runs = []
    for pad in pads:
        if runs and pad == runs[-1][1] + 1:
            runs[-1][1] = pad
        else:
            runs.append([pad, pad])
    if len(runs) == 1 and len(pads) > 2:
        return f"pads {pads[0]} to {pads[-1]}"
    words = [str(first) if first == last else f"{first} to {last}" if last > first + 1 else f"{first}, {last}"
             for first, last in runs]
    words = ", ".join(words).split(", ")
    return "pads " + ", ".join(words[:-1]) + f" and {words[-1]}"


def assembly(path):
    """The package table and its notes, from the package model that every bench includes."""
    package = Package(path)
    pins = package_pins(package)
    formula = check_couplings(package, pins)

    lines = ["| pin | lead (nH) | bonds | length (mm) | inductance (nH) | resistance (ohm) | coupling |",
             "|---|---|---|---|---|---|---|"]
    owner = {}
    for pin in pins:
        inductances = [package.inductors[bond][2] * 1e9 for bond in pin.bonds]
        inside, outside = [], {}
        for one, two, k in package.couplings.values():
            if one in pin.bonds and two in pin.bonds:
                inside.append(k)
            elif one in pin.bonds or two in pin.bonds:
                other = owner.get(two if one in pin.bonds else one)
                if other:
                    outside.setdefault(other, []).append(k)
        coupling = []
        if inside:
            coupling.append(f"{spread(inside)} among its bonds" if len(pin.bonds) > 2 else
                            f"{spread(inside)} between its bonds")
        coupling += [f"{spread(values)} to the {other} bonds" for other, values in outside.items()]

        if pin.name.startswith("paddle"):
            lead, bonds, length = "-", "via array", "-"
        else:
            lead = plain(pin.lead_h * 1e9) if pin.lead_h is not None else "none"
            bonds = f"{len(pin.bonds)} downbonds, {pad_list(pin.pads)}" if pin.pads else str(len(pin.bonds))
            length = spread([value / NH_PER_MM for value in inductances], 2)
        lines.append(f"| {pin.name} | {lead} | {bonds} | {length} | {spread(inductances)} | "
                     f"{spread(pin.resistances)} | {', '.join(coupling) or 'none'} |")
        for bond in pin.bonds:
            owner[bond] = pin.name

    # one sentence a die edge, in the order of tools/package_coupling.py's rows
    grounds = {pin.name: pin.pads for pin in pins if pin.pads}
    edges = []
    for first_pad, row in formula.GROUND_ROWS.items():
        span = range(first_pad, first_pad + len(row))
        on_edge = {name: [pad for pad in pads if pad in span] for name, pads in grounds.items()}
        used = [pad for pads in on_edge.values() for pad in pads]
        if not used:
            continue
        empty = [pad for pad in range(min(used), max(used) + 1) if pad not in used]
        names = " and ".join(f"{name} on {pad_list(pads)}" for name, pads in on_edge.items() if pads)
        edges.append(f"{names} on {formula.EDGES[first_pad]}" + (f", with {pad_list(empty)} left empty" if empty else ""))
    stray = sorted(set(pad for pads in grounds.values() for pad in pads)
                   - {first + index for first, row in formula.GROUND_ROWS.items() for index in range(len(row))})
    if stray:
        raise DatasheetError(f"{package.path}: downbonds on {pad_list(stray)} lie in no row of "
                             "tools/package_coupling.py")
    routes = "".join(f" The bonds of the second edge reach the array through {plain(value * 1e9)} nH of on-die "
                     "route, which the package's scale leaves out."
                     for name, (_, _, value) in package.inductors.items() if name.startswith("lroute"))
    notes = [
        f"Bonds are 25 um gold at {NH_PER_MM:g} nH per mm and 0.18 ohm per mm (the skin resistance at 2 GHz). "
        "The coupling of two parallel bonds is their mutual inductance over the self inductance of one, from "
        "Neumann's formula for two parallel wires at the pad distance (`tools/package_coupling.py`).",
        f"The ground downbonds come from pads at {formula.PITCH_MM * 1000:.0f} um pitch: "
        + "; ".join(edges) + ". Bonds on edges at right angles do not couple." + routes,
        "The order of the ground downbonds is part of the design, because the VSS bonds' coupling to the "
        "VSSO bonds sets how much the high range loses to the ground return.",
    ]
    rf = {pin.name: (pin.lead_h + sum(package.inductors[bond][2] for bond in pin.bonds)) * 1e9
          for pin in pins if pin.name in ("RFIN", "RFOUT")}
    return "\n".join(lines), " ".join(notes), rf


def netlist_of(log):
    """Which netlist a signoff sim run used, from its 'Not a sign-off.' line."""
    if not os.path.isfile(log):
        raise DatasheetError(f"{log}: no such log")
    with open(log, errors="replace") as handle:
        for line in handle:
            if not line.startswith("Not a sign-off. "):
                continue
            words = line[len("Not a sign-off. "):].split(";")[0]
            if words.startswith("Extracted netlists"):
                return "extracted layout"
            if words.startswith("Schematic of "):
                cells = words[len("Schematic of "):]
                if "jd_array" in cells:
                    return "schematic"
                if not cells.endswith(" more"):
                    return EXTRACTED
            raise DatasheetError(f"{log}: cannot tell the netlist from '{line.strip()}'")
    raise DatasheetError(f"{log}: no 'Not a sign-off.' line naming the netlist")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SWEEP_LINE = re.compile(r"^sparam (\S+) pkg=(\S+): (.*)$")
SWEEP_VALUE = re.compile(rf"({NUMBER})(?:\.\.({NUMBER}))?")
SWEEP_FIGURES = ("gain_db", "step_db", "k_min", "mu_min", "s11_db")


def read_sweep(path):
    """Corner and package scale to the figures of each summary line of the ground sweep."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such record; run make ground_sweep")
    points = {}
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, start=1):
            match = SWEEP_LINE.match(line.strip())
            if not match:
                continue
            corner, scale, rest = match.groups()
            try:
                scale = float(scale)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: package scale {scale!r} is not a number") from None
            rest = re.sub(r" and \d+ more$", "", rest)
            words = dict(item.split("=", 1) for item in rest.split(", ") if "=" in item)
            figures = {}
            for name in SWEEP_FIGURES:
                value = SWEEP_VALUE.fullmatch(words.get(name, ""))
                if not value:
                    raise DatasheetError(f"{path}:{line_number}: no {name} figure for {corner} pkg={scale:g}")
                figures[name] = [float(end) for end in value.groups() if end is not None]
            if (corner, scale) in points:
                raise DatasheetError(f"{path}:{line_number}: {corner} pkg={scale:g} appears twice")
            points[(corner, scale)] = figures
    if not points:
        raise DatasheetError(f"{path}: no 'sparam CORNER pkg=SCALE:' summary lines")
    return points


def rows_met(figures):
    return (min(figures["gain_db"]) >= 12 and 11.4 <= min(figures["step_db"])
            and max(figures["step_db"]) <= 12.6 and min(figures["k_min"]) > 1 and min(figures["mu_min"]) > 1)


def bond_table(path):
    """S21, step, K, mu and S11 against the package scale, from the ground sweep's log."""
    points = read_sweep(path)
    corners = list(dict.fromkeys(corner for corner, _ in points))
    lines = ["| corner | package scale | S21, high range (dB) | gain step (dB) | least K | least mu | "
             "S11, worst (dB) | rows |", "|---|---|---|---|---|---|---|---|"]
    largest, widest = {}, {}
    for corner in corners:
        limit, failed = None, False
        for scale in sorted(scale for where, scale in points if where == corner):
            figures = points[(corner, scale)]
            met = rows_met(figures)
            failed = failed or not met
            if not failed:
                limit = scale
            lines.append(f"| {corner} | {scale:g} | {min(figures['gain_db']):.2f} to {max(figures['gain_db']):.2f} | "
                         f"{min(figures['step_db']):.2f} to {max(figures['step_db']):.2f} | "
                         f"{min(figures['k_min']):.2f} | {min(figures['mu_min']):.3f} | "
                         f"{max(figures['s11_db']):.2f} | {'met' if met else 'missed'} |")
        largest[corner], widest[corner] = limit, scale

    reached = {}
    for corner, limit in largest.items():
        if limit is not None:
            reached.setdefault(limit, []).append(corner)
    missed = [corner for corner, limit in largest.items() if limit is None]
    text = []
    if reached:
        text.append("S21, the step, K and mu are all met up to a package scale of "
                    + and_list(f"{limit:g} at {and_list(names)}" for limit, names in reached.items()) + ".")
    if any(largest[corner] == widest[corner] for corner in corners):
        text.append("No larger scale was swept.")
    if missed:
        text.append(f"At {and_list(missed)} not even the smallest swept scale meets all four.")
    return "\n".join(lines) + "\n\n" + " ".join(text), corners


def and_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


LOADPULL_HEADING = re.compile(r"^## Gain step into VSWR (\S+):1 at (\S+)$")
LOADPULL_FIGURES = ("Lowest step", "Highest step", "Lowest high-range gain")


def loadpull_table(path):
    """One table of the load-pull record's corners, with the VSWR and the number of load phases."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such record; run make loadpull")
    with open(path, errors="replace") as handle:
        text = handle.read()
    sections = re.split(r"^(?=## )", text, flags=re.MULTILINE)
    sections = [section for section in sections if section.startswith("## ")]
    if not sections:
        raise DatasheetError(f"{path}: no corner sections")

    vswrs, phase_counts, corners = set(), set(), []
    lines = ["| corner | figure | into VSWR 2:1 (dB) | load phase (deg) | frequency (GHz) | into 50 ohm (dB) |",
             "|---|---|---|---|---|---|"]
    for section in sections:
        heading = section.splitlines()[0].strip()
        match = LOADPULL_HEADING.match(heading)
        if not match:
            raise DatasheetError(f"{path}: '{heading}' is not a measured corner")
        vswr, corner = match.groups()
        phases = re.search(r"at (\d+) phases", section)
        if not phases:
            raise DatasheetError(f"{path}: {corner} does not say at how many load phases it was run")
        vswrs.add(vswr)
        phase_counts.add(phases.group(1))
        corners.append(corner)

        cells = {}
        for line in section.splitlines():
            parts = [part.strip() for part in line.strip().strip("|").split("|")]
            if line.startswith("|") and len(parts) == 5 and parts[0] in LOADPULL_FIGURES:
                cells[(parts[0], parts[1])] = parts[2:]
        for figure in LOADPULL_FIGURES:
            pulled, matched = cells.get((figure, f"VSWR {vswr}:1")), cells.get((figure, "50 ohm"))
            if not pulled or not matched:
                raise DatasheetError(f"{path}: {corner} has no '{figure}' row for both loads")
            try:
                value, phase, frequency, reference = (float(pulled[0]), float(pulled[1]), float(pulled[2]),
                                                      float(matched[0]))
            except ValueError:
                raise DatasheetError(f"{path}: {corner}, '{figure}' holds a figure that is not a number") from None
            lines.append(f"| {corner} | {figure[0].lower() + figure[1:]} | {value:.2f} | {phase:.0f} | "
                         f"{frequency:.2f} | {reference:.2f} |")

    if len(vswrs) != 1 or len(phase_counts) != 1:
        raise DatasheetError(f"{path}: the corners were run into different loads")
    vswr = vswrs.pop()
    lines[0] = lines[0].replace("VSWR 2:1", f"VSWR {vswr}:1")
    return "\n".join(lines), vswr, int(phase_counts.pop()), corners


EDGES_HEADING = re.compile(r"^## Gain step over (\d+) mismatch samples at (\S+)$", re.MULTILINE)
EDGES_CLOSEST = re.compile(rf"Closest to the ({NUMBER}) to ({NUMBER}) dB window: mean [-+] 3 sigma at "
                           rf"({NUMBER}) GHz, ({NUMBER}) dB \(({NUMBER}) dB (inside|outside)\)\. "
                           r"Both edges inside at every frequency: (yes|no)\.")


def mismatch_edges(path):
    """A sentence on the 3-sigma edges of the step where they lie closest to the window."""
    if not os.path.isfile(path):
        return "`make mismatch100`, the step under mismatch at ss_hot, has no record yet."
    with open(path, errors="replace") as handle:
        text = handle.read()
    heading = EDGES_HEADING.search(text)
    closest = EDGES_CLOSEST.search(text)
    if not heading or not closest:
        raise DatasheetError(f"{path}: no edge table with its closing sentence; run make mismatch100 again")
    samples, corner = heading.groups()
    low_limit, high_limit, frequency = closest.group(1), closest.group(2), float(closest.group(3))

    edges = None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == 8 and re.fullmatch(NUMBER, cells[0]):
            if abs(float(cells[0]) - frequency) < 1e-6:
                edges = float(cells[4]), float(cells[5])
    if edges is None:
        raise DatasheetError(f"{path}: no row at {frequency:.2f} GHz, the frequency its sentence names")

    netlist = netlist_of(os.path.join(os.path.dirname(path), "sim.log"))
    inside = ("Both edges lie inside the window at every frequency." if closest.group(7) == "yes"
              else "Not every frequency has both edges inside the window.")
    return (f"Over {samples} samples at {corner} (`make mismatch100`, {netlist}) the step comes closest to "
            f"its {low_limit} to {high_limit} dB window at {frequency:.2f} GHz, where mean - 3 sigma is "
            f"{edges[0]:.2f} dB and mean + 3 sigma is {edges[1]:.2f} dB. {inside}")


def read_curve(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise DatasheetError(f"{path}: holds no rows")
    return [(float(record["pin_dbm"]), float(record["gain_db"])) for record in records]


def agreement_table(run):
    """The model's OP1dB and gain against its own transistor run, at each corner that ran it.

    The model bench runs the whole driver on transistors at tt, where the
    specification sets the agreement, and at the other corners only when
    asked (make records); a sign-off run without tt's is an error.
    """
    lines = ["| corner | OP1dB, transistors (dBm) | OP1dB, model (dBm) | difference (dB) | "
             "largest gain difference (dB) | at Pin (dBm) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        folder = os.path.join(run.folder, "spec", "model", corner)
        if corner != "tt" and not os.path.isfile(os.path.join(folder, "whole_curve.csv")):
            continue
        transistors = read_curve(os.path.join(folder, "whole_curve.csv"))
        model = read_curve(os.path.join(folder, "model_curve.csv"))
        model_pin = [pin for pin, _ in model]
        model_gain = [gain for _, gain in model]
        worst = None
        for pin, gain in transistors:
            if model_pin[0] - 1e-9 <= pin <= model_pin[-1] + 1e-9:
                difference = interpolate(pin, model_pin, model_gain) - gain
                if worst is None or abs(difference) > abs(worst[0]):
                    worst = (difference, pin)
        if worst is None:
            raise DatasheetError(f"{folder}: the two curves share no input power")
        lines.append(f"| {corner} | {number(run.one('model', 'op1db_tr_dbm', corner))} | "
                     f"{number(run.one('model', 'op1db_dbm', corner))} | "
                     f"{number(run.one('model', 'op1db_dbm', corner) - run.one('model', 'op1db_tr_dbm', corner))} | "
                     f"{worst[0]:+.2f} | {worst[1]:.0f} |")
    return "\n".join(lines)


def interpolate(x, xs, ys):
    for k in range(1, len(xs)):
        if x <= xs[k]:
            fraction = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + fraction * (ys[k] - ys[k - 1])
    return ys[-1]


def array_area(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such report; run signoff run signoff/jd_array.toml")
    with open(path) as handle:
        report = json.load(handle)
    if "jd_array.area_um2" not in report.get("figures", {}):
        raise DatasheetError(f"{path}: no jd_array.area_um2 figure")
    return report["figures"]["jd_array.area_um2"], report["verdict"]


def pending_rows():
    path = os.path.join(ROOT, "signoff", "pending")
    with open(path) as handle:
        rows = [line.split(None, 1) for line in handle if line.strip()]
    return "\n".join(f"| `{key}` | {reason.strip()} |" for key, reason in rows)


def electrical(run, up_conditions):
    row = lambda *args, **kwargs: characteristic(run, *args, **kwargs)  # noqa: E731
    sp, p1, md = "sparam", "p1db", "model"
    return "\n".join([
        "| parameter | conditions | min | typ | max | limit | unit | from | run |",
        "|---|---|---|---|---|---|---|---|---|",
        row("S21, high range", "1.9 to 2.1 GHz, typ at 2.0 GHz", sp, "gain_db", "at least 12", "dB",
            EXTRACTED, typical="middle"),
        row("S21, low range", "1.9 to 2.1 GHz, typ at 2.0 GHz", sp, "gain_lo_db", "", "dB", EXTRACTED,
            least="gain_lo_min_db", greatest="gain_lo_max_db"),
        row("gain step", "1.9 to 2.1 GHz, typ at 2.0 GHz", sp, "step_db", "11.4 to 12.6", "dB", EXTRACTED,
            typical="middle"),
        row("S11, worst range", "1.9 to 2.1 GHz", sp, "s11_db", "at most -10 (stretch)", "dB", EXTRACTED,
            typical="max"),
        row("S22, high range", "1.9 to 2.1 GHz", sp, "s22_hi_db", "", "dB", EXTRACTED),
        row("S22, low range", "1.9 to 2.1 GHz", sp, "s22_lo_db", "", "dB", EXTRACTED),
        row("Rollett K", "0.1 to 6 GHz, both ranges, idle and raised bias", sp, "k_min", "above 1", "",
            EXTRACTED, typical="min"),
        row("mu", "0.1 to 6 GHz, both ranges, idle and raised bias", sp, "mu_min", "", "", EXTRACTED,
            typical="min"),
        row("Rollett K", "0.1 to 15 GHz, both ranges, idle and raised bias", sp, "k15_min", "above 1 (own row)", "",
            EXTRACTED, typical="min"),
        row("mu", "0.1 to 15 GHz, both ranges, idle and raised bias", sp, "mu15_min", "above 1 (own row)", "",
            EXTRACTED, typical="min"),
        row("OP1dB", "high range, 2.0 GHz", p1, "op1db_dbm", "at least 8", "dBm", EXTRACTED),
        row("Psat", "high range, 2.0 GHz, up to +7 dBm in", p1, "psat_dbm", "", "dBm", EXTRACTED),
        row("PAE at OP1dB", "pre-driver and bias in the DC power", p1, "pae_pct", "at least 15", "%", EXTRACTED),
        row("peak PAE", "over the drive sweep", p1, "pae_peak_pct", "", "%", EXTRACTED),
        row("network efficiency at OP1dB", "load power over the array's RF power at DRN", p1, "network_eff_pct", "",
            "%", EXTRACTED, digits=1),
        row("V2/V1 at DRN at OP1dB", "high range, 2.0 GHz", p1, "v2v1_op1db", "0.30 to 0.40 (own row)", "",
            EXTRACTED, digits=3),
        row("stepped against held gain", "drive step 1 dB into compression, tone held 250 ns", p1,
            "settle_error_db", "within 0.05 (own row)", "dB", EXTRACTED, digits=3),
        row("gain step at operating power", "high range 6 dB under its OP1dB, 2.0 GHz", "opstep", "step_op_db",
            "11.4 to 12.6 (own row)", "dB", EXTRACTED),
        row("gain rise before compression, high range", "from -20 dBm of input to the peak", "opstep",
            "gain_rise_hi_db", "", "dB", EXTRACTED),
        row("gain rise before compression, low range", "from -20 dBm of input to the peak", "opstep",
            "gain_rise_lo_db", "", "dB", EXTRACTED),
        row("Ropt", "Re Z(f0) at DRN, array idle", "classj", "ropt_ohm", "", "ohm", EXTRACTED, digits=1),
        row("angle of Z(f0)", "at DRN, array idle", "classj", "z1_angle_deg", "40 to 50, 42 to 48 at tt (own rows)",
            "deg", EXTRACTED, digits=1),
        row("X(2 f0) / Ropt", "at DRN, array idle", "classj", "x2_ropt", "-1.178 within 10 % (own row)", "",
            EXTRACTED, digits=3),
        row("Re Z(2 f0) / Ropt", "at DRN, array idle", "classj", "r2_ropt", "at most 0.1 (own row)", "", EXTRACTED,
            digits=3),
        row("quiescent supply power", "high range", "quiescent", "pq_mw", "at most 40", "mW", EXTRACTED,
            corners=["tt"]),
        row("transient gain from power-up", up_conditions, "function", "gain_hi_db", "at least 12", "dB",
            EXTRACTED),
        row("gain step, settled transient", "2.0 GHz at -20 dBm, each range held to settle", "toggle", "step_db",
            "11.4 to 12.6 (own row)", "dB", EXTRACTED, typical="middle"),
        row("range switching time", "to within 0.1 dB, falling and rising RANGE", "toggle", "settle_ns",
            "at most 500 (own row)", "ns", EXTRACTED, typical="max", digits=0),
        row("bias start-up", "1 us and 1 ms supply ramps", "startup", "settle_us", "at most 10", "us", EXTRACTED),
        row("pre-driver loop phase margin", "every unity crossing", "predrv_loop", "pm_deg", "at least 45", "deg",
            EXTRACTED, typical="min", digits=1),
        row("jd_stab loop gain peak", "0.1 to 6 GHz", "stab_loop", "t_peak_db", "at most -6", "dB", EXTRACTED,
            typical="max", digits=1),
        row("jd_stab loop gain peak", "0.1 to 15 GHz", "stab_loop", "t15_peak_db", "at most -6 (own row)", "dB",
            EXTRACTED, typical="max", digits=1),
        row("model OP1dB", "from the block simulations", md, "op1db_dbm", "", "dBm", MODEL),
        row("model OP1dB error", "against the whole driver on transistors", md, "op1db_err_db",
            "at most 0.5 at tt", "dB", MODEL, corners=["tt"]),
        row("model gain step", "1.9 to 2.1 GHz, typ at 2.0 GHz", md, "step_db", "11.4 to 12.6 (own row)", "dB",
            MODEL, typical="middle"),
        row("IMD3", "2 dBm output per tone, 1 MHz apart", md, "imd3_dbc", "at most -30 (stretch)", "dBc", MODEL,
            digits=1),
        row("AM-PM at OP1dB", "against small signal", md, "am_pm_deg_op1db", "", "deg", MODEL, digits=1),
        row("output noise, high range", "2.0 GHz, into 50 ohm, estimate", md, "noise_hi_dbm_hz", "", "dBm/Hz",
            MODEL, digits=1),
        row("output noise, low range", "2.0 GHz, into 50 ohm, estimate", md, "noise_lo_dbm_hz", "", "dBm/Hz",
            MODEL, digits=1),
    ])


TEMPLATE = """<!-- Generated by tools/datasheet.py from {run}, {array_run}, benches/jd_package.inc, the records under runs/ and signoff/pending. Edit the script, not this file. -->
# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It has two gain ranges 12 dB apart, selected by the pin RANGE, and at least 12 dB of gain in the high range. A resistive-feedback pre-driver drives an output array of sixteen cascode cells biased deep in class AB. Four cells are always on and twelve switch with RANGE, and the array's drain sees a class-J load (Ropt (1 + j), Ropt near 20 ohm) with a capacitive second-harmonic termination near -j (3 pi / 8) Ropt.

```
 RFIN -> jd_inmatch -> G1 -> jd_predrv -> G2 -> jd_array (16 cells) -> DRN -> jd_outmatch -> RFOUT
                       VBP -^                 ^- VBN                 DRN -> jd_stab (R + C) -> G2
 jd_bias: constant-gm core + start-up -> VBN, VBP     jd_rsw: RANGE -> VCAS_SW (cascode gates 5-16)
```

## Pins

| pin | function |
|---|---|
| RFIN | RF input, 50 ohm, DC-blocked |
| RFOUT | RF output to the PA's 50 ohm input, DC-blocked |
| RANGE | gain range: high at VDD, low at VSS |
| VDD | supply, 1.71 to 1.89 V |
| VSS | ground of the input match, pre-driver and bias |
| VSSO | ground of the output array, its load and the supply decoupling |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm |

## Assembly

The driver is assembled in a 16-lead 3 x 3 mm QFN with an exposed paddle, modelled in `benches/jd_package.inc` and included by every testbench. VSS and VSSO are downbonded to the paddle, which is soldered to the board ground through its via array. The table gives each pin's lead, its bonds and the coupling between parallel bonds as the model holds them.

{package}

{package_notes}

### Package sweep

`make ground_sweep` runs the `sparam` bench ({sweep_netlist}) at {sweep_corners} with every inductance of the package scaled by the factor in the second column. "Rows" says whether S21 (at least 12 dB), the step (11.4 to 12.6 dB), K and mu (both above 1) are all met.

{bonds}

## Electrical characteristics

Min and max are over the four corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, high resistance and capacitance), ss_cold (1.71 V, -40 C, high) and ff_cold (1.89 V, -40 C, low). Typ is tt. "Extracted array" means the whole driver on transistors, with jd_array from its drawing extracted with capacitance and the other blocks as schematics with estimated wire loads. "Model" means the Python model in `jdmodel/`, built at each corner from block simulations of the same run. Every figure of this table comes from the one `make test` run named at the top of this file. The package sweep above and the mismatch and load-pull records below come from the make targets that they name.

{electrical}

{power_up}

The step's mismatch sigma at 2.0 GHz is {sigma30:.3f} dB over 30 samples at tt in the same run (limit 0.1333 dB, 3-sigma 0.4 dB). `make mismatch300` gave {sigma300} over 300 samples, on the circuits of one tuning earlier. {edges}

Output noise comes from `.noise` on the blocks at 2.0 GHz and is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The pre-driver's output noise is carried through the array block's transfer, and the array block adds its own.

## Step into a mismatched PA input

The PA's input is not exactly 50 ohm, and the step must hold into it as well. `make loadpull` takes the high- and low-range S-parameters of the `sparam` bench ({loadpull_netlist}) at {loadpull_corners} and works out the step and the high-range gain from a 50 ohm source into a PA input of VSWR {vswr}:1 at {phases} phases around the ring. The table gives the worst of each over 1.9 to 2.1 GHz with the load phase and frequency where it falls, beside the same figure into 50 ohm.

{loadpull}

## Curves

![S21 and S11 against frequency](sparam.png)

![Pout, gain and PAE against Pin, transistors and model](compression.png)

![AM-PM of the model](am_pm.png)

![IMD3 of the model against output power per tone](imd3.png)

The model composes three blocks cut at G1 and G2. The input match is linear, and its Thevenin source at G1 is exact. The pre-driver is driven from that source into the array block's small-signal input impedance, and its output is turned into a Thevenin source behind its own output impedance. The array block with its output network is driven through that impedance, so its large-signal input impedance is in its own curve. AM-AM and AM-PM are tables of the stepped-drive runs, interpolated in dB. At tt the model bench runs the whole driver's stepped drive on transistors beside the blocks, and the table below compares the two. The row `model_op1db` holds the difference to 0.5 dB at tt, where the specification sets it. At the other corners sign-off builds the model without that run, its longest; `make records` runs it at every corner, and its record under `runs/records` predates the class-J output network. The gain differs most in the expansion near -10 dBm, where the array block alone expands a little more than it does behind the pre-driver.

{agreement}

A Rapp fit of the whole driver misses by {rapp_rms:.2f} dB rms at tt, because the class-AB array expands by about 2 dB before it compresses, so the tables are used.

## Two-tone IMD3

IMD3 comes from a two-tone envelope run of the model, 1 MHz apart, and is the larger third-order product against the weaker tone. The model is memoryless, so the bias networks are taken to follow the 1 MHz envelope as they follow each drive step. The table starts at {imd3_lowest} dBm a tone, because under that most of the envelope lies below the lowest drive step of the block runs, where the model holds that step's gain. The dip near 4 to 7 dBm a tone lies where the gain turns from expansion to compression, and it moves with the corner. "Beyond the curve" marks tones whose envelope peak lies past the highest drive step.

{imd3}

## Peak stress

{stress_text} In the high range the switched cells carry the always-on cells' drive; their stress in the low range at full drive, and the stress with RANGE toggled at full drive, have not been taken on the shipped circuit. Ratings are those of nfet_01v8 (1.95 V), nfet_g5v0d10v5 (10.5 V Vds, 5.5 V Vgs and Vdg) and cap_mim_m3_1 (5.0 V).

{stress}

## Area and external parts

![jd_array as drawn](jd_array.png)

The drawn array (jd_array) is {area:.0f} um2 (signoff run signoff/jd_array.toml, {array_verdict}). The inductors are lumped with a Q of 10 and sit outside the drawn core: 0.2 nH, 7.85 nH and 3.27 nH in the input match, 4.0 nH as the pre-driver's load, 1.63 nH as the drain choke and 2.28 nH in the 2 f0 trap. The RFIN lead and bond ({rfin_nh} nH) are in series with the input's 0.2 nH series inductor, and the RFOUT lead and bond ({rfout_nh} nH) with the output network's 2.7 pF series MIM.

## Open items

These rows are unmet or not built at this run, and are printed as such by every `signoff run`.

| item | state |
|---|---|
{pending}
"""


def shown(folder):
    """A run folder as the project names it, build/signoff/NAME, wherever the clone was."""
    return "/".join(os.path.normpath(os.path.abspath(folder)).split(os.sep)[-3:])


def write_datasheet(run_folder, array_run, out, runs=os.path.join(ROOT, "runs"),
                    package=os.path.join(ROOT, "benches", "jd_package.inc")):
    if not os.path.isdir(run_folder):
        raise DatasheetError(f"{run_folder}: no such run folder")
    run = Run(run_folder)

    stress_text, stress = stress_table(run)
    up_conditions, up_sentence = power_up(run)
    area, verdict = array_area(array_run)
    values = os.path.join(run.folder, "spec", "values.csv")
    if not os.path.isfile(values):
        raise DatasheetError(f"{values}: no such file")
    with open(values) as handle:
        sigma = [float(record["value"]) for record in csv.DictReader(handle) if record["row"] == "step_mismatch"]
    if len(sigma) != 1:
        raise DatasheetError(f"{values}: {len(sigma)} step_mismatch values where one was expected")
    table300 = os.path.join(runs, "mismatch300", "table.md")
    sigma300 = "no record"
    if os.path.isfile(table300):
        with open(table300) as handle:
            for line in handle:
                if "sigma of 300 samples" in line:
                    sigma300 = f"{float(line.split('|')[3]):.3f} dB"
    with open(os.path.join(run.folder, "spec", "model", "tt", "model.json")) as handle:
        rapp_rms = json.load(handle)["rapp"]["rms_db"]

    package_table, package_notes, rf = assembly(package)
    sweep = os.path.join(runs, "ground_sweep", "sim.log")
    bonds, sweep_corners = bond_table(sweep)
    loadpull, vswr, phases, loadpull_corners = loadpull_table(os.path.join(runs, "loadpull", "table.md"))

    text = TEMPLATE.format(
        run=shown(run.folder), array_run=shown(array_run),
        electrical=electrical(run, up_conditions), power_up=up_sentence, sigma30=sigma[0], sigma300=sigma300,
        rapp_rms=rapp_rms,
        edges=mismatch_edges(os.path.join(runs, "mismatch100", "edges.md")),
        imd3=imd3_table(run), stress=stress, stress_text=stress_text, area=area,
        array_verdict=verdict, pending=pending_rows(), imd3_lowest=IMD3_LOWEST_DBM,
        agreement=agreement_table(run),
        package=package_table, package_notes=package_notes, rfin_nh=plain(rf["RFIN"]), rfout_nh=plain(rf["RFOUT"]),
        bonds=bonds, sweep_corners=and_list(sweep_corners), sweep_netlist=netlist_of(sweep),
        loadpull=loadpull, vswr=vswr, phases=phases, loadpull_corners=and_list(loadpull_corners),
        loadpull_netlist=netlist_of(os.path.join(runs, "loadpull", "sim.log")))
    with open(out, "w") as handle:
        handle.write(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if len(argv) > 0 else os.path.join(ROOT, "build", "signoff", "jewel_drive")
    array_run = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "jd_array")
    out = argv[2] if len(argv) > 2 else os.path.join(ROOT, "doc", "datasheet.md")
    write_datasheet(run, array_run, out)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
