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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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


def load_stress():
    spec = importlib.util.spec_from_file_location("p1db_post", os.path.join(ROOT, "benches", "p1db_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.STRESS


# toggle_full figure, the p1db stress name that it matches, and what it is
TOGGLE = {
    "peak_cell_cs_vds_on_v": "cell_cs_vds",
    "peak_cell_cs_vgs_v": "cell_cs_vgs",
    "peak_vdg_on_v": "cell_cas_vdg_on",
    "peak_vdg_switched_v": "cell_cas_vdg_sw",
    "peak_mim_out_v": "mim_out",
    "peak_rsw_n_vds_v": "rsw_n_vds",
    "peak_rsw_p_vsd_v": "rsw_p_vsd",
}
TOGGLE_ONLY = [
    ("peak_cell_cs_vds_sw_v", "switched cell, CS Vds", 1.95),
    ("peak_cell_cs_vgd_sw_v", "switched cell, CS Vgd", 1.95),
    ("peak_cell_cas_vds_sw_v", "switched cell, cascode Vds", 10.5),
    ("peak_cell_cas_vgs_sw_v", "switched cell, cascode Vgs", 5.5),
]
STRESS_NAMES = {
    "cell_cs_vds": "array cell, CS Vds (nfet_01v8)",
    "cell_cs_vgs": "array cell, CS Vgs",
    "cell_cs_vgd": "array cell, CS Vgd",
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
}


def read_toggle(path):
    """Figures of the toggle_full record: its summary line is 'toggle_full CORNER: a=1, b=2'."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such record; run make toggle_full")
    with open(path) as handle:
        for line in handle:
            if line.startswith("toggle_full "):
                corner, _, rest = line.partition(": ")
                pairs = [item.split("=") for item in rest.strip().split(", ")]
                return corner.split()[1], {key: float(value) for key, value in pairs}
    raise DatasheetError(f"{path}: no toggle_full summary line")


def stress_table(run, toggle_path):
    corner, toggle = read_toggle(toggle_path)
    rows = ["| device or MIM | rating (V) | ff_cold, 6 dB past OP1dB (V) | RANGE toggled at full drive, "
            f"{corner} (V) | least margin (V) |", "|---|---|---|---|---|"]
    matched = {value: key for key, value in TOGGLE.items()}
    for name, rating, _, _ in load_stress():
        peak = run.one("p1db", f"peak_{name}_v", "ff_cold")
        toggled = toggle.get(matched.get(name, ""), None)
        worst = max(peak, toggled) if toggled is not None else peak
        shown = number(toggled) if toggled is not None else "not probed"
        rows.append(f"| {STRESS_NAMES[name]} | {rating} | {number(peak)} | {shown} | {number(rating - worst)} |")
    for key, label, rating in TOGGLE_ONLY:
        if key not in toggle:
            raise DatasheetError(f"{toggle_path}: {key} is missing")
        rows.append(f"| {label} | {rating} | not probed | {number(toggle[key])} | "
                    f"{number(rating - toggle[key])} |")
    return "\n".join(rows), corner, toggle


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


def bond_table(paths):
    """Step, S21 and K against each bond's inductance, from the summary lines of the sweep records."""
    lines = ["| bond | inductance | S21, high range (dB) | gain step (dB) | least K | S11, worst (dB) | rows |",
             "|---|---|---|---|---|---|---|"]
    largest = {}
    pattern = re.compile(r"^sparam tt (lvss|lvdd)=([0-9.]+n): (.*)$")
    names = {"lvss": "VSS and VSSO", "lvdd": "VDD"}
    for path in paths:
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such record; run make ground_sweep")
        found = 0
        with open(path) as handle:
            for line in handle:
                match = pattern.match(line.strip())
                if not match:
                    continue
                found += 1
                figures = dict(item.split("=") for item in match.group(3).split(", "))
                ends = {key: [float(value) for value in figures[key].split("..")]
                        for key in ("gain_db", "step_db", "k_min", "s11_db")}
                met = (ends["gain_db"][0] >= 12 and 11.4 <= ends["step_db"][0] and ends["step_db"][-1] <= 12.6
                       and ends["k_min"][0] > 1)
                if met and match.group(1) not in largest.get("failed", set()):
                    largest[match.group(1)] = match.group(2)
                elif not met:
                    largest.setdefault("failed", set()).add(match.group(1))
                lines.append(f"| {names[match.group(1)]} | {match.group(2)}H | "
                             f"{ends['gain_db'][0]:.2f} to {ends['gain_db'][-1]:.2f} | "
                             f"{ends['step_db'][0]:.2f} to {ends['step_db'][-1]:.2f} | {ends['k_min'][0]:.2f} | "
                             f"{ends['s11_db'][-1]:.2f} | {'met' if met else 'missed'} |")
        if not found:
            raise DatasheetError(f"{path}: no sweep summary lines")
    limits = [f"{largest[key]}H on {names[key]}" for key in ("lvss", "lvdd") if key in largest]
    text = ("The largest swept inductance at which S21, the gain step and K still meet their rows is "
            + " and ".join(limits) + ".") if limits else "No swept inductance met every row."
    return "\n".join(lines) + "\n\n" + text


def read_curve(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise DatasheetError(f"{path}: holds no rows")
    return [(float(record["pin_dbm"]), float(record["gain_db"])) for record in records]


def agreement_table(run):
    """The model's OP1dB and gain against its own transistor run, corner by corner."""
    lines = ["| corner | OP1dB, transistors (dBm) | OP1dB, model (dBm) | difference (dB) | "
             "largest gain difference (dB) | at Pin (dBm) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        folder = os.path.join(run.folder, "spec", "model", corner)
        transistors = read_curve(os.path.join(folder, "whole_curve.csv"))
        model = read_curve(os.path.join(folder, "model_curve.csv"))
        model_pin = [pin for pin, _ in model]
        model_gain = [gain for _, gain in model]
        worst = (0.0, None)
        for pin, gain in transistors:
            if model_pin[0] - 1e-9 <= pin <= model_pin[-1] + 1e-9:
                difference = interpolate(pin, model_pin, model_gain) - gain
                if abs(difference) > abs(worst[0]):
                    worst = (difference, pin)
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


def electrical(run):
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
        row("OP1dB", "high range, 2.0 GHz", p1, "op1db_dbm", "at least 8", "dBm", EXTRACTED),
        row("Psat", "high range, 2.0 GHz, at +9 dBm in", p1, "psat_dbm", "", "dBm", EXTRACTED),
        row("PAE at OP1dB", "pre-driver and bias in the DC power", p1, "pae_pct", "at least 15", "%", EXTRACTED),
        row("peak PAE", "over the drive sweep", p1, "pae_peak_pct", "", "%", EXTRACTED),
        row("quiescent supply power", "high range", "quiescent", "pq_mw", "at most 40", "mW", EXTRACTED,
            corners=["tt"]),
        row("transient gain from power-up", "high range, 2.0 GHz", "function", "gain_hi_db", "at least 12", "dB",
            EXTRACTED),
        row("range switching time", "to within 0.05 dB, falling and rising RANGE", "function", "settle_ns", "",
            "ns", EXTRACTED, typical="max", digits=0),
        row("bias start-up", "1 us and 1 ms supply ramps", "startup", "settle_us", "at most 10", "us", EXTRACTED),
        row("pre-driver loop phase margin", "every unity crossing", "predrv_loop", "pm_deg", "at least 45", "deg",
            EXTRACTED, typical="min", digits=1),
        row("jd_stab loop gain peak", "0.1 to 6 GHz", "stab_loop", "t_peak_db", "at most -6", "dB", EXTRACTED,
            typical="max", digits=1),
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


TEMPLATE = """<!-- Generated by tools/datasheet.py from {run}, {array_run}, runs/toggle_full, runs/ground_sweep and signoff/pending. Edit the script, not this file. -->
# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It has two gain ranges 12 dB apart, selected by the pin RANGE, and at least 12 dB of gain in the high range. A resistive-feedback pre-driver drives an output array of sixteen cascode cells biased deep in class AB. Four cells are always on and twelve switch with RANGE, and the array's drain sees a class-J load (Ropt (1 + j), Ropt near 20 ohm) with a capacitive second-harmonic termination.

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
| VDD bond | 1 nH, Q 10 |
| VSS and VSSO bonds | 0.15 nH each, Q 10, one bond each |

The bond inductances are limits of the assembly. `make ground_sweep` runs the S-parameter bench at tt with the two ground bonds swept together and then with the VDD bond swept, the other bonds at their values above. "Rows" says whether S21 (at least 12 dB), the step (11.4 to 12.6 dB) and K (above 1) are all met.

{bonds}

## Electrical characteristics

Min and max are over the four corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, high resistance and capacitance), ss_cold (1.71 V, -40 C, high) and ff_cold (1.89 V, -40 C, low). Typ is tt. "Extracted array" means the whole driver on transistors, with jd_array from its drawing extracted with capacitance and the other blocks as schematics with estimated wire loads. "Model" means the Python model in `jdmodel/`, built at each corner from block simulations of the same run. Every figure of this table comes from the one `make test` run named at the top of this file. The bond sweep above and the stress under a RANGE toggle below come from the make targets that they name.

{electrical}

The step's mismatch sigma at 2.0 GHz is {sigma30:.3f} dB over 30 samples at tt in the same run (limit 0.1333 dB, 3-sigma 0.4 dB). `make mismatch300` gave {sigma300} over 300 samples, on the circuits of one tuning earlier.

Output noise comes from `.noise` on the blocks at 2.0 GHz and is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The pre-driver's output noise is carried through the array block's transfer, and the array block adds its own.

## Curves

![S21 and S11 against frequency](sparam.png)

![Pout, gain and PAE against Pin, transistors and model](compression.png)

![AM-PM of the model](am_pm.png)

![IMD3 of the model against output power per tone](imd3.png)

The model composes three blocks cut at G1 and G2. The input match is linear, and its Thevenin source at G1 is exact. The pre-driver is driven from that source into the array block's small-signal input impedance, and its output is turned into a Thevenin source behind its own output impedance. The array block with its output network is driven through that impedance, so its large-signal input impedance is in its own curve. AM-AM and AM-PM are tables of the stepped-drive runs, interpolated in dB. The model bench runs the whole driver's stepped drive on transistors beside the blocks, and the table below compares the two. The row `model_op1db` holds the difference to 0.5 dB at tt. The gain differs most in the expansion near -10 dBm, where the array block alone expands a little more than it does behind the pre-driver.

{agreement}

A Rapp fit of the whole driver misses by {rapp_rms:.2f} dB rms at tt, because the class-AB array expands by about 2 dB before it compresses, so the tables are used.

## Two-tone IMD3

IMD3 comes from a two-tone envelope run of the model, 1 MHz apart, and is the larger third-order product against the weaker tone. The model is memoryless, so the bias networks are taken to follow the 1 MHz envelope as they follow each drive step. The table starts at {imd3_lowest} dBm a tone, because under that most of the envelope lies below the lowest drive step of the block runs, where the model holds that step's gain. The dip near 4 to 7 dBm a tone lies where the gain turns from expansion to compression, and it moves with the corner. "Beyond the curve" marks tones whose envelope peak lies past the highest drive step.

{imd3}

## Peak stress

Peak voltage across each device and MIM, from the stepped drive up to 6 dB past OP1dB at ff_cold (`p1db`, {test_run}) and with RANGE toggled at full drive ({toggle_corner}, 6 dB past the input 1 dB point, `make toggle_full`). Ratings are those of nfet_01v8 (1.95 V), nfet_g5v0d10v5 (10.5 V Vds, 5.5 V Vgs and Vdg) and cap_mim_m3_1 (5.0 V). The supply dips by {dip:.1f} mV at a RANGE edge at full drive.

{stress}

## Area and external parts

![jd_array as drawn](jd_array.png)

The drawn array (jd_array) is {area:.0f} um2 (signoff run signoff/jd_array.toml, {array_verdict}). The inductors are lumped with a Q of 10 and sit outside the drawn core: 1.2 nH, 7.85 nH and 3.27 nH in the input match, 4.0 nH as the pre-driver's load, 1.30 nH as the drain choke and 1.0 nH in the 2 f0 trap.

## Open items

These rows are unmet or not built at this run, and are printed as such by every `signoff run`.

| item | state |
|---|---|
{pending}
"""


def shown(folder):
    """A run folder as the project names it, build/signoff/NAME, wherever the clone was."""
    return "/".join(os.path.normpath(os.path.abspath(folder)).split(os.sep)[-3:])


def main():
    run = Run(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "jewel_drive"))
    array_run = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", "signoff", "jd_array")
    out = sys.argv[3] if len(sys.argv) > 3 else os.path.join(ROOT, "doc", "datasheet.md")

    stress, toggle_corner, toggle = stress_table(run, os.path.join(ROOT, "runs", "toggle_full", "sim.log"))
    area, verdict = array_area(array_run)
    values = os.path.join(run.folder, "spec", "values.csv")
    if not os.path.isfile(values):
        raise DatasheetError(f"{values}: no such file")
    with open(values) as handle:
        sigma = [float(record["value"]) for record in csv.DictReader(handle) if record["row"] == "step_mismatch"]
    if len(sigma) != 1:
        raise DatasheetError(f"{values}: {len(sigma)} step_mismatch values where one was expected")
    table300 = os.path.join(ROOT, "runs", "mismatch300", "table.md")
    sigma300 = "no record"
    if os.path.isfile(table300):
        with open(table300) as handle:
            for line in handle:
                if "sigma of 300 samples" in line:
                    sigma300 = f"{float(line.split('|')[3]):.3f} dB"
    with open(os.path.join(run.folder, "spec", "model", "tt", "model.json")) as handle:
        rapp_rms = json.load(handle)["rapp"]["rms_db"]

    text = TEMPLATE.format(
        run=shown(run.folder), array_run=shown(array_run),
        electrical=electrical(run), sigma30=sigma[0], sigma300=sigma300, rapp_rms=rapp_rms,
        imd3=imd3_table(run), stress=stress, toggle_corner=toggle_corner, test_run=TEST_RUN,
        dip=max(toggle["vdd_dip_fall_mv"], toggle["vdd_dip_rise_mv"]), area=area,
        array_verdict=verdict, pending=pending_rows(), imd3_lowest=IMD3_LOWEST_DBM,
        agreement=agreement_table(run),
        bonds=bond_table([os.path.join(ROOT, "runs", "ground_sweep", name) for name in ("sim.log", "supply_sim.log")]))
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
