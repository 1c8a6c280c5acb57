import csv
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "datasheet.py"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def datasheet():
    return load("datasheet", SCRIPT)


@pytest.fixture(scope="module")
def coupling():
    return load("package_coupling", ROOT / "tools" / "package_coupling.py").coupling


# package model

VSSO_PADS = (1, 2, 3)
VSS_PADS = (6, 7)


def package_text(coupling):
    lines = [
        "* jd_package: test package",
        ".subckt jd_package RFIN RFOUT RANGE SUP RFIN_D RFOUT_D RANGE_D VDD_D VSS_D VSSO_D lscale=1",
    ]
    for pin in ("rfin", "rfout", "range"):
        lines += [f"ll{pin} {pin.upper()} {pin}_l {{0.3n*lscale}}",
                  f"lb{pin} {pin}_l {pin}_b {{0.7n*lscale}}",
                  f"rb{pin} {pin}_b {pin.upper()}_D 0.15"]
    lines += ["llvdd SUP vdd_l {0.3n*lscale}",
              "lbvdd1 vdd_l vdd_b1 {1.0n*lscale}", "rbvdd1 vdd_b1 VDD_D 0.18",
              "lbvdd2 vdd_l vdd_b2",
              "+ {1.0n*lscale}", "rbvdd2 vdd_b2 VDD_D 0.18",
              "kvdd lbvdd1 lbvdd2 0.48"]
    pads = [(pad, "VSSO_D") for pad in VSSO_PADS] + [(pad, "VSS_D") for pad in VSS_PADS]
    for pad, node in pads:
        lines += [f"lg{pad} {node} g{pad} {{0.6n*lscale}}", f"rg{pad} g{pad} paddle 0.11"]
    for index, (one, _) in enumerate(pads):
        for two, _ in pads[index + 1:]:
            lines.append(f"k{one}_{two} lg{one} lg{two} {coupling((two - one) * 0.1):.3f}")
    lines += ["lvia paddle via {30p*lscale}", "rvia via 0 0.01", ".ends jd_package"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def package(tmp_path, coupling):
    path = tmp_path / "jd_package.inc"
    path.write_text(package_text(coupling))
    return path


def test_package_table(datasheet, package):
    table, notes, rf = datasheet.assembly(str(package))
    assert table.splitlines()[2:] == [
        "| RFIN | 0.3 | 1 | 0.7 | 0.7 | 0.15 | none |",
        "| RFOUT | 0.3 | 1 | 0.7 | 0.7 | 0.15 | none |",
        "| RANGE | 0.3 | 1 | 0.7 | 0.7 | 0.15 | none |",
        "| VDD | 0.3 | 2 | 1.0 | 1.0 | 0.18 | 0.48 between its bonds |",
        "| VSSO | none | 3 downbonds, pads 1 to 3 | 0.6 | 0.6 | 0.11 | 0.288 to 0.431 among its bonds |",
        "| VSS | none | 2 downbonds, pads 6 and 7 | 0.6 | 0.6 | 0.11 | "
        "0.431 between its bonds, 0.122 to 0.216 to the VSSO bonds |",
        "| paddle to board ground | - | via array | - | 0.03 | 0.01 | none |",
    ]
    assert ("from pads at 100 um pitch: VSSO on pads 1 to 3 and VSS on pads 6 and 7 on the first edge, "
            "with pads 4 and 5 left empty.") in notes
    assert rf == {"RFIN": pytest.approx(1.0), "RFOUT": pytest.approx(1.0)}


def test_package_of_the_benches(datasheet):
    # the Assembly section's opening sentence names the package by this title
    path = ROOT / "benches" / "jd_package.inc"
    assert "16-lead 3 x 3 mm QFN with an exposed paddle" in path.read_text().splitlines()[0]
    table, _, _ = datasheet.assembly(str(path))
    pins = [line.split("|")[1].strip() for line in table.splitlines()[2:]]
    assert pins == ["RFIN", "RFOUT", "RANGE", "VDD", "VSSO", "VSS", "paddle to board ground"]


@pytest.mark.parametrize("old, new, message", [
    ("rbvdd2 vdd_b2 VDD_D 0.18\n", "", "lbvdd2 does not reach vdd_d"),
    ("lbrange range_l range_b {0.7n*lscale}\n", "", "RANGE has no bond"),
    ("lvia paddle via {30p*lscale}\n", "", "the paddle has 0 inductors"),
    ("lg6 VSS_D g6 {0.6n*lscale}\n", "", "couples an inductor that is not a bond"),
    ("lg7 VSS_D g7 {0.6n*lscale}", "lg7 VSS_D g7 {0.6n}", "lg7 is not scaled by lscale"),
    ("rg1 g1 paddle 0.11", "rg1 g1 paddle O.11", "rg1 has a value that is not a number"),
    ("k6_7 lg6 lg7 0.431", "k6_7 lg6 lg7 0.4", "tools/package_coupling.py gives 0.431"),
    ("VSS_D VSSO_D lscale=1", "VSS_D lscale=1", "no port VSSO_D"),
    (".subckt jd_package", ".subckt other", "no .subckt jd_package"),
])
def test_damaged_package_fails(datasheet, package, old, new, message):
    text = package.read_text()
    assert old in text
    package.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.assembly(str(package))


def test_downbond_outside_the_rows_fails(datasheet, package):
    # pad 20 lies between the two rows of tools/package_coupling.py
    text = package.read_text()
    text = text.replace("lg7 VSS_D g7", "lg20 VSS_D g20").replace("rg7 g7", "rg20 g20")
    text = "\n".join(line for line in text.splitlines() if " lg7 " not in line and not line.endswith(" lg7")) + "\n"
    package.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="pad 20 lie in no row"):
        datasheet.assembly(str(package))


def test_missing_package_fails(datasheet, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such package model"):
        datasheet.assembly(str(tmp_path / "jd_package.inc"))


# package sweep

NETLIST_LINE = ("Not a sign-off. Schematic of jd_bias, jd_outmatch, jd_inmatch, jd_predrv, jd_stab; "
                "runs in build/runs/x/spec\n")


def sweep_line(corner, scale, gain="15.3..17.1", step="11.88..11.97", k="2.12..18.6", mu="1.0019",
               s11="-14.48..-14.05"):
    return (f"sparam {corner} pkg={scale}: cg2_hi_pf=2.3576, gain_db={gain}, step_db={step}, "
            f"step_2g0_db=11.92, k_min={k}, mu_min={mu}, s11_db={s11}, s22_hi_db=-3.976\n")


def write_sweep(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(lines) + "row gain, met on the schematic: 13.0 dB\n" + NETLIST_LINE
                    + "signoff sim exit status 0\n")
    return path


def test_sweep_table(datasheet, tmp_path):
    path = write_sweep(tmp_path / "sim.log", [
        sweep_line("tt", "1.0"),
        sweep_line("tt", "0.5", gain="15.8..17.5"),
        sweep_line("tt", "2.0", k="0.98..2.5"),
        sweep_line("tt", "1.5"),
        sweep_line("ss_hot", "0.5", step="11.35..11.9"),
        sweep_line("ss_hot", "1.0"),
        sweep_line("ss_hot", "1.5", mu="0.999"),
        sweep_line("ss_cold", "0.5", gain="12.5..13.0", s11="-9.5"),
        sweep_line("ss_cold", "1.0", gain="12.1..13.0", step="11.9..12.6"),
    ])
    text, corners = datasheet.bond_table(str(path))
    assert corners == ["tt", "ss_hot", "ss_cold"]
    assert text.splitlines()[2:12] == [
        "| tt | 0.5 | 15.80 to 17.50 | 11.88 to 11.97 | 2.12 | 1.002 | -14.05 | met |",
        "| tt | 1 | 15.30 to 17.10 | 11.88 to 11.97 | 2.12 | 1.002 | -14.05 | met |",
        "| tt | 1.5 | 15.30 to 17.10 | 11.88 to 11.97 | 2.12 | 1.002 | -14.05 | met |",
        "| tt | 2 | 15.30 to 17.10 | 11.88 to 11.97 | 0.98 | 1.002 | -14.05 | missed |",
        "| ss_hot | 0.5 | 15.30 to 17.10 | 11.35 to 11.90 | 2.12 | 1.002 | -14.05 | missed |",
        "| ss_hot | 1 | 15.30 to 17.10 | 11.88 to 11.97 | 2.12 | 1.002 | -14.05 | met |",
        "| ss_hot | 1.5 | 15.30 to 17.10 | 11.88 to 11.97 | 2.12 | 0.999 | -14.05 | missed |",
        "| ss_cold | 0.5 | 12.50 to 13.00 | 11.88 to 11.97 | 2.12 | 1.002 | -9.50 | met |",
        "| ss_cold | 1 | 12.10 to 13.00 | 11.90 to 12.60 | 2.12 | 1.002 | -14.05 | met |",
        "",
    ]
    assert text.splitlines()[-1] == (
        "S21, the step, K and mu are all met up to a package scale of 1.5 at tt and 1 at ss_cold. "
        "No larger scale was swept. At ss_hot not even the smallest swept scale meets all four.")
    assert datasheet.netlist_of(str(path)) == "extracted array"


@pytest.mark.parametrize("lines, message", [
    ([], "no 'sparam CORNER pkg=SCALE:' summary lines"),
    ([sweep_line("tt", "0.5").replace(", mu_min=1.0019", "")], "no mu_min figure for tt pkg=0.5"),
    ([sweep_line("tt", "0.5", k="none")], "no k_min figure"),
    ([sweep_line("tt", "0.5", gain="nan")], "no gain_db figure"),
    ([sweep_line("tt", "0.5", step="11.9..12.o")], "no step_db figure"),
    (["sparam tt pkg=1.0: 1 of 1 runs failed: ngspice stopped; see build/x.log\n"], "no gain_db figure"),
    ([sweep_line("tt", "0.5"), sweep_line("tt", "0.5")], "tt pkg=0.5 appears twice"),
    ([sweep_line("tt", "half")], "'half' is not a number"),
])
def test_unreadable_sweep_fails(datasheet, tmp_path, lines, message):
    path = write_sweep(tmp_path / "sim.log", lines)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.bond_table(str(path))


def test_missing_sweep_fails(datasheet, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such record; run make ground_sweep"):
        datasheet.bond_table(str(tmp_path / "sim.log"))


@pytest.mark.parametrize("line, netlist", [
    ("Not a sign-off. Schematic of jd_bias, jd_stab; runs in x\n", "extracted array"),
    ("Not a sign-off. Schematic of jd_array, jd_bias; runs in x\n", "schematic"),
    ("Not a sign-off. Extracted netlists; runs in x\n", "extracted layout"),
])
def test_netlist_of(datasheet, tmp_path, line, netlist):
    path = tmp_path / "sim.log"
    path.write_text("sparam tt: gain_db=15\n" + line)
    assert datasheet.netlist_of(str(path)) == netlist


@pytest.mark.parametrize("text", [
    "sparam tt: gain_db=15\n",
    "Not a sign-off. Schematic of a, b, c, d, e and 1 more; runs in x\n",
])
def test_netlist_unknown_fails(datasheet, tmp_path, text):
    path = tmp_path / "sim.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.netlist_of(str(path))


# load-pull

def loadpull_section(corner, rows=None, vswr="2"):
    rows = rows or [
        ("Lowest step", f"VSWR {vswr}:1", "11.76", "300", "2.10"),
        ("Highest step", f"VSWR {vswr}:1", "12.18", "90", "1.90"),
        ("Lowest high-range gain", f"VSWR {vswr}:1", "12.92", "90", "1.90"),
        ("Lowest step", "50 ohm", "11.98", "-", "2.10"),
        ("Highest step", "50 ohm", "12.05", "-", "1.90"),
        ("Lowest high-range gain", "50 ohm", "15.18", "-", "1.90"),
    ]
    lines = [f"## Gain step into VSWR {vswr}:1 at {corner}", "",
             "The load has |Gamma_L| = 0.333 at 12 phases from 0 to 330 degrees, and the source is 50 ohm. "
             "The band is 1.90 to 2.10 GHz.", "",
             "| Figure | Load | Value (dB) | Load phase (deg) | Frequency (GHz) |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def test_loadpull_table(datasheet, tmp_path):
    path = tmp_path / "table.md"
    path.write_text(loadpull_section("tt") + "\n" + loadpull_section("ss_hot"))
    table, vswr, phases, corners = datasheet.loadpull_table(str(path))
    assert (vswr, phases, corners) == ("2", 12, ["tt", "ss_hot"])
    assert table.splitlines()[0].startswith("| corner | figure | into VSWR 2:1 (dB) |")
    assert table.splitlines()[2:5] == [
        "| tt | lowest step | 11.76 | 300 | 2.10 | 11.98 |",
        "| tt | highest step | 12.18 | 90 | 1.90 | 12.05 |",
        "| tt | lowest high-range gain | 12.92 | 90 | 1.90 | 15.18 |",
    ]
    assert len(table.splitlines()) == 8


def test_loadpull_from_its_generator(datasheet, tmp_path, cases_dir):
    # both ranges from one flat network, so the step is 0 dB at every load
    loadpull = load("loadpull", ROOT / "tools" / "loadpull.py")
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        for name in ("hi_idle.txt", "lo_idle.txt"):
            (folder / name).write_text((cases_dir / "sparam_wrdata.txt").read_text())
    assert loadpull.main([str(tmp_path), "tt", "ss_hot", "--table", str(tmp_path / "table.md")]) == 0
    table, vswr, phases, corners = datasheet.loadpull_table(str(tmp_path / "table.md"))
    assert (vswr, phases, corners) == ("2", 12, ["tt", "ss_hot"])
    assert "| ss_hot | lowest step | 0.00 | 0 | 1.90 | 0.00 |" in table
    assert "| tt | lowest high-range gain | 14.66 | 0 | 1.90 | 16.00 |" in table


@pytest.mark.parametrize("text, message", [
    ("", "no corner sections"),
    ("## Gain step at tt\n\nNot measured: no hi_idle.txt\n", "is not a measured corner"),
    (loadpull_section("tt").replace("at 12 phases", "at some phases"), "at how many load phases"),
    (loadpull_section("tt").replace("| Highest step | 50 ohm |", "| Highest | 50 ohm |"),
     "no 'Highest step' row for both loads"),
    (loadpull_section("tt").replace("12.92", "n/a"), "not a number"),
    (loadpull_section("tt") + loadpull_section("ss_hot", vswr="3"), "different loads"),
])
def test_unreadable_loadpull_fails(datasheet, tmp_path, text, message):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.loadpull_table(str(path))


def test_missing_loadpull_fails(datasheet, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run make loadpull"):
        datasheet.loadpull_table(str(tmp_path / "table.md"))


# mismatch edges

def write_edges(folder, samples_at_2g1, sim_log=True):
    edges = load("mismatch_edges", ROOT / "tools" / "mismatch_edges.py")
    samples = [[12.0] * 4 + [value] for value in samples_at_2g1]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "edges.md").write_text(edges.report("ss_hot", [12.0] * 5, samples))
    if sim_log:
        (folder / "sim.log").write_text("sparam ss_hot mismatch: step_db=11.9..12.1\n" + NETLIST_LINE)
    return folder / "edges.md"


def test_mismatch_edges(datasheet, tmp_path):
    path = write_edges(tmp_path / "mismatch100", [11.9, 12.0, 12.1])
    assert datasheet.mismatch_edges(str(path)) == (
        "Over 3 samples at ss_hot (`make mismatch100`, extracted array) the step comes closest to its "
        "11.4 to 12.6 dB window at 2.10 GHz, where mean - 3 sigma is 11.70 dB and mean + 3 sigma is 12.30 dB. "
        "Both edges lie inside the window at every frequency.")


def test_mismatch_edges_outside(datasheet, tmp_path):
    path = write_edges(tmp_path / "mismatch100", [11.5, 12.0, 12.5])
    text = datasheet.mismatch_edges(str(path))
    assert "mean - 3 sigma is 10.50 dB and mean + 3 sigma is 13.50 dB" in text
    assert text.endswith("Not every frequency has both edges inside the window.")


def test_mismatch_edges_without_record(datasheet, tmp_path):
    assert "no record" in datasheet.mismatch_edges(str(tmp_path / "mismatch100" / "edges.md"))


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "no edge table"),
    (lambda text: text.replace("Closest to the", "Nearest the"), "no edge table"),
    (lambda text: text.replace("| 2.10 |", "| 2.15 |"), "no row at 2.10 GHz"),
])
def test_unreadable_mismatch_edges_fail(datasheet, tmp_path, damage, message):
    path = write_edges(tmp_path / "mismatch100", [11.9, 12.0, 12.1])
    path.write_text(damage(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.mismatch_edges(str(path))


def test_mismatch_edges_without_log_fails(datasheet, tmp_path):
    path = write_edges(tmp_path / "mismatch100", [11.9, 12.0, 12.1], sim_log=False)
    with pytest.raises(datasheet.DatasheetError, match="sim.log: no such log"):
        datasheet.mismatch_edges(str(path))


# peak stress and power-up, from the signoff run

def set_figure(folder, bench, corner, name, value):
    """Put one figure of a written signoff run at another value."""
    log = folder / "spec" / bench / corner / "post.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith(f"{name} = ")]
    log.write_text("\n".join(lines + [f"{name} = {value}"]) + "\n")


@pytest.fixture
def run(datasheet, tmp_path):
    write_signoff_run(datasheet, tmp_path / "run")
    return tmp_path / "run"


def test_stress_table_takes_the_worst_corner(datasheet, run):
    set_figure(run, "p1db", "ss_cold", "peak_predrv_cs_vgs_v", 1.9412)
    set_figure(run, "p1db", "ff_cold", "peak_predrv_cs_vgs_v", 1.65)
    set_figure(run, "p1db", "tt", "peak_cell_cas_vds_sw_v", 3.9)
    set_figure(run, "p1db", "ss_hot", "stress_pin_top_dbm", 6.996)
    text, table = datasheet.stress_table(datasheet.Run(str(run)))
    assert "| pre-driver CS Vgs | 1.95 | 1.94 (ss_cold) | 0.01 |" in table
    assert "| switched cell, cascode Vds | 10.5 | 3.90 (tt) | 6.60 |" in table
    assert "| C_H (DRN to VDD) | 5.0 | 1.00 (tt) | 4.00 |" in table
    assert "from -20 dBm up to +7 dBm available" in text
    assert "The closest to its rating is the pre-driver CS Vgs, 1.941 V against 1.95 V at ss_cold." in text
    assert len(table.splitlines()) == 2 + len(datasheet.load_stress())


def test_stress_table_names_every_device(datasheet):
    assert {name for name, _, _, _ in datasheet.load_stress()} == set(datasheet.STRESS_NAMES)


def test_stress_figure_missing_at_a_corner_fails(datasheet, run):
    set_figure(run, "p1db", "ss_cold", "peak_cell_cs_vgd_sw_v", "none")
    with pytest.raises(datasheet.DatasheetError, match="p1db/ss_cold: peak_cell_cs_vgd_sw_v was not printed"):
        datasheet.stress_table(datasheet.Run(str(run)))


def test_stress_table_without_the_deck_fails(datasheet, run):
    (run / "spec" / "p1db" / "tt" / "run.sp").unlink()
    with pytest.raises(datasheet.DatasheetError, match="run.sp: no such file"):
        datasheet.stress_table(datasheet.Run(str(run)))


def test_agreement_at_tt_alone(datasheet, run):
    # signoff runs the whole driver on transistors at tt only
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        (run / "spec" / "model" / corner / "whole_curve.csv").unlink()
    rows = datasheet.agreement_table(datasheet.Run(str(run))).splitlines()[2:]
    assert [row.split("|")[1].strip() for row in rows] == ["tt"]


def test_agreement_at_every_corner_that_ran(datasheet, run):
    rows = datasheet.agreement_table(datasheet.Run(str(run))).splitlines()[2:]
    assert [row.split("|")[1].strip() for row in rows] == list(CORNERS)


def test_agreement_without_tt_fails(datasheet, run):
    (run / "spec" / "model" / "tt" / "whole_curve.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="whole_curve.csv: no such file"):
        datasheet.agreement_table(datasheet.Run(str(run)))


def test_power_up(datasheet, run):
    set_figure(run, "function", "ss_hot", "settled_ns", 760.0)
    set_figure(run, "function", "tt", "settled_ns", 620.0)
    set_figure(run, "function", "ff_cold", "read_start_ns", 977.6)
    conditions, sentence = datasheet.power_up(datasheet.Run(str(run)))
    assert conditions == "high range, 2.0 GHz, read 978 to 998 ns after the supply starts to rise"
    assert "with a 100 ns supply ramp and the tone from 500 ns" in sentence
    assert "within 0.05 dB of its reading from 760 ns after the supply starts to rise at ss_hot (620 ns at tt)" \
        in sentence


def test_power_up_without_its_params_fails(datasheet, run):
    (run / "spec" / "function" / "tt" / "run.sp").write_text("* no timing\n.param tramp=100n\n")
    with pytest.raises(datasheet.DatasheetError, match="no .param trf"):
        datasheet.power_up(datasheet.Run(str(run)))


# whole datasheet

BENCH_FIGURES = {
    "sparam": ["gain_db", "gain_lo_db", "gain_lo_min_db", "gain_lo_max_db", "step_db", "s11_db", "s22_hi_db",
               "s22_lo_db", "k_min", "mu_min", "k15_min", "mu15_min"],
    "p1db": ["op1db_dbm", "psat_dbm", "pae_pct", "pae_peak_pct", "network_eff_pct", "v2v1_op1db",
             "settle_error_db"],
    "opstep": ["step_op_db", "gain_rise_hi_db", "gain_rise_lo_db"],
    "classj": ["ropt_ohm", "z1_angle_deg", "x2_ropt", "r2_ropt"],
    "quiescent": ["pq_mw"],
    "function": ["gain_hi_db"],
    "toggle": ["step_db", "settle_ns"],
    "startup": ["settle_us"],
    "predrv_loop": ["pm_deg"],
    "stab_loop": ["t_peak_db", "t15_peak_db"],
    "model": ["op1db_dbm", "op1db_tr_dbm", "op1db_err_db", "step_db", "imd3_dbc", "am_pm_deg_op1db",
              "noise_hi_dbm_hz", "noise_lo_dbm_hz"],
}


# figures that the text needs at a plausible value, and the decks' timing
FIGURES_AT = {"p1db": {"stress_pin_top_dbm": 7.0},
              "function": {"read_start_ns": 978.5, "read_stop_ns": 998.5, "settled_ns": 600.0}}
DECK_PARAMS = {"p1db": "pstart=-20 pa=2 na=7 ta=12n", "function": "tramp=100n trf=500n tfall=1000n trise=1100n"}


def write_signoff_run(datasheet, folder):
    """A sign-off run folder with every figure and file the datasheet reads, all of made-up values."""
    stress = [name for name, _, _, _ in datasheet.load_stress()]
    for bench, names in BENCH_FIGURES.items():
        for corner in CORNERS:
            path = folder / "spec" / bench / corner
            path.mkdir(parents=True)
            lines = [f"{name} = {1.5 + index}" for index, name in enumerate(names)]
            if bench == "p1db":
                lines += [f"peak_{name}_v = 1.0" for name in stress]
            lines += [f"{name} = {value}" for name, value in FIGURES_AT.get(bench, {}).items()]
            (path / "post.log").write_text("\n".join(lines) + "\n")
            if bench in DECK_PARAMS:
                (path / "run.sp").write_text(f"* {bench} as run\n.param {DECK_PARAMS[bench]}\n")
        if bench == "model":
            for corner in CORNERS:
                path = folder / "spec" / bench / corner
                (path / "model_imd3.csv").write_text("pout_tone_dbm,imd3_dbc\n-6,-40\n0,-30\n2,-25\n")
                for name in ("whole_curve.csv", "model_curve.csv"):
                    (path / name).write_text("pin_dbm,gain_db\n-20,15\n-10,16\n0,14\n")
            (folder / "spec" / "model" / "tt" / "model.json").write_text(json.dumps({"rapp": {"rms_db": 0.4}}))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["step_mismatch", "tt", "0.054", "dB", "schematic"])


def write_records(datasheet, runs):
    write_sweep(runs / "ground_sweep" / "sim.log", [sweep_line(corner, scale) for corner in ("tt", "ss_hot")
                                                    for scale in ("0.5", "1.0")])
    (runs / "loadpull").mkdir()
    (runs / "loadpull" / "table.md").write_text(loadpull_section("tt") + "\n" + loadpull_section("ss_hot"))
    (runs / "loadpull" / "sim.log").write_text(NETLIST_LINE)


@pytest.fixture
def whole(datasheet, tmp_path, package):
    run, array, runs = tmp_path / "run", tmp_path / "array", tmp_path / "runs"
    write_signoff_run(datasheet, run)
    array.mkdir()
    (array / "report.json").write_text(json.dumps({"figures": {"jd_array.area_um2": 18830}, "verdict": "PASS"}))
    write_records(datasheet, runs)
    return run, array, runs, package, tmp_path / "datasheet.md"


def test_whole_datasheet(datasheet, whole):
    run, array, runs, package, out = whole
    datasheet.write_datasheet(str(run), str(array), str(out), runs=str(runs), package=str(package))
    text = out.read_text()
    assert "## Assembly" in text and "## Step into a mismatched PA input" in text
    assert "| VSS | none | 2 downbonds, pads 6 and 7 |" in text
    assert "| ss_hot | 1 | 15.30 to 17.10 |" in text
    assert "| ss_hot | lowest high-range gain | 12.92 | 90 | 1.90 | 15.18 |" in text
    assert "into a PA input of VSWR 2:1 at 12 phases" in text
    assert "`make mismatch100`, the step under mismatch at ss_hot, has no record yet." in text
    assert "`make mismatch300` gave no record" in text
    assert "RFIN lead and bond (1.0 nH)" in text and "2.7 pF series MIM" in text
    assert "| array cell, CS Vgs (every cell) | 1.95 | 1.00 (tt) | 0.95 |" in text
    assert "| transient gain from power-up | high range, 2.0 GHz, read 978 to 998 ns after the supply" in text
    assert "have not been taken on the shipped circuit" in text
    assert "supply dip" not in text and "toggle_full" not in text
    for stale in ("0.15 nH", "limits of the assembly", "1.2 nH,", "VDD bond |", "{", "}"):
        assert stale not in text


def test_whole_datasheet_with_mismatch_edges(datasheet, whole):
    run, array, runs, package, out = whole
    write_edges(runs / "mismatch100", [11.9, 12.0, 12.1])
    datasheet.write_datasheet(str(run), str(array), str(out), runs=str(runs), package=str(package))
    assert "mean - 3 sigma is 11.70 dB and mean + 3 sigma is 12.30 dB" in out.read_text()


@pytest.mark.parametrize("record", ["ground_sweep/sim.log", "loadpull/table.md", "loadpull/sim.log"])
def test_whole_datasheet_missing_record_fails(datasheet, whole, record):
    run, array, runs, package, out = whole
    (runs / record).unlink()
    with pytest.raises(datasheet.DatasheetError, match=record):
        datasheet.write_datasheet(str(run), str(array), str(out), runs=str(runs), package=str(package))
    assert not out.exists()


def test_missing_run_fails_with_its_path(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "run"), str(tmp_path / "array"),
         str(tmp_path / "datasheet.md")],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert str(tmp_path / "run") in result.stderr
    assert not (tmp_path / "datasheet.md").exists()
