# Generates doc/sparam.png, doc/compression.png, doc/am_pm.png and doc/imd3.png from a signoff run of signoff/jewel_drive.toml.

import argparse
import csv
import io
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.p1db_post import COLUMNS, F0, step_windows  # noqa: E402
from jdmeas import dbm_to_w, pae_pct  # noqa: E402
from jdmeas.spice import deck_params, read_columns, read_sparams  # noqa: E402
from jdmeas.sweep import mean_over, step_powers  # noqa: E402

DEFAULT_RUN = os.path.join("build", "signoff", "jewel_drive")
DEFAULT_OUT = "doc"

# supply of each corner, and its colour on every plot
CORNERS = {"tt": 1.8, "ss_hot": 1.71, "ss_cold": 1.71, "ff_cold": 1.89}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:green", "ff_cold": "tab:purple"}
RANGES = {"hi": ("high", "-"), "lo": ("low", "--")}

BAND_HZ = (1.9e9, 2.1e9)
PLOT_HZ = (1.0e9, 3.0e9)
IMD3_LIMIT_DBC = -30.0
IMD3_TONE_DBM = 2.0
MODEL_TOLERANCE_DB = 1.0

SIZE_IN = (6.4, 4.2)
DPI = 100

MODEL_CURVE = ["pin_dbm", "pout_dbm", "gain_db", "am_pm_deg", "pae_pct"]
MODEL_IMD3 = ["pout_tone_dbm", "imd3_dbc"]


class InputError(Exception):
    pass


def existing(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    return path


def read_table(path, header):
    """Columns of a csv file with exactly the given header, as a dict of arrays."""
    with open(existing(path), newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != header:
        found = ",".join(rows[0]) if rows else "nothing"
        raise InputError(f"{path}: header is {found}, not {','.join(header)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise InputError(f"{path}: a line is not a row of numbers ({error})") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise InputError(f"{path}: needs at least two rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: holds NaN or infinite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: {header[0]} does not rise")
    return {name: table[:, k] for k, name in enumerate(header)}


def read_sparam_db(path):
    """Frequency, |S21| and |S11| in dB over the plotted span."""
    net = read_sparams(existing(path))
    inside = (net.f >= PLOT_HZ[0] - 1.0) & (net.f <= PLOT_HZ[1] + 1.0)
    if net.f[0] > PLOT_HZ[0] + 1.0 or net.f[-1] < PLOT_HZ[1] - 1.0 or np.count_nonzero(inside) < 2:
        raise InputError(f"{path}: sweeps {net.f[0]:.4g} to {net.f[-1]:.4g} Hz, "
                         f"not over {PLOT_HZ[0]:.4g} to {PLOT_HZ[1]:.4g} Hz")
    return net.f[inside], net.s_db[inside, 1, 0], net.s_db[inside, 0, 0]


def read_p1db(path, vdd):
    """Pin, Pout and PAE of each drive step of the p1db bench."""
    deck = os.path.join(os.path.dirname(path), "run.sp")
    params = deck_params(existing(deck))
    if not {"pstart", "pa", "na", "pb", "nb", "pc", "nc"} <= params.keys():
        raise InputError(f"{deck}: pstart, pa, na, pb, nb, pc and nc are not all given as numbers")
    if "vdd" in params and abs(params["vdd"] - vdd) > 1e-6:
        raise InputError(f"{deck}: runs at vdd = {params['vdd']:g} V, not the corner's {vdd:g} V")
    table = read_columns(existing(path), 1 + len(COLUMNS))
    t = table[:, 0]
    wave = {name: table[:, k + 1] for k, name in enumerate(COLUMNS)}
    try:
        windows = step_windows(t, wave["src"])
        pin_dbm, pout_dbm = step_powers(t, wave["src"], wave["rfout"], F0, windows)

        # A run cut short still has whole steps, so the count is checked against the deck.
        na, nb, nc = int(params["na"]), int(params["nb"]), int(params["nc"])
        second = na * params["pa"]
        third = second + nb * params["pb"]
        expected = params["pstart"] + np.concatenate((params["pa"] * np.arange(na), second + params["pb"] * np.arange(nb),
                                                      third + params["pc"] * np.arange(nc)))
        if len(windows) != len(expected) or np.max(abs(pin_dbm - expected)) > 0.05:
            raise ValueError(f"{len(windows)} drive steps from {pin_dbm[0]:.2f} dBm, where {deck} "
                             f"steps {len(expected)} times from {expected[0]:.2f} dBm")
        pdc_w = np.array([vdd * -mean_over(t, wave["isup"], *window) for window in windows])
        pae = pae_pct(dbm_to_w(pout_dbm), dbm_to_w(pin_dbm), pdc_w)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from error
    return {"pin_dbm": pin_dbm, "pout_dbm": pout_dbm, "gain_db": pout_dbm - pin_dbm, "pae_pct": pae}


def load(run):
    spec = os.path.join(run, "spec")
    data = {}
    for corner, vdd in CORNERS.items():
        model = os.path.join(spec, "model", corner)
        data[corner] = {
            "sparam": {tag: read_sparam_db(os.path.join(spec, "sparam", corner, f"{tag}_idle.txt"))
                       for tag in RANGES},
            "p1db": read_p1db(os.path.join(spec, "p1db", corner, "p1db.txt"), vdd),
            "model": read_table(os.path.join(model, "model_curve.csv"), MODEL_CURVE),
            "imd3": read_table(os.path.join(model, "model_imd3.csv"), MODEL_IMD3),
        }
    return data


def corner_handles(**style):
    return [Line2D([], [], color=COLOURS[corner], label=corner, **style) for corner in CORNERS]


def finish(figure, out, name):
    path = os.path.join(out, name)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A 256-colour palette makes the file a third of matplotlib's RGBA PNG with no visible loss.
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"wrote {path}")


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0)


def plot_sparam(data, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, sharex=True)
    for corner in CORNERS:
        for tag, (_, line) in RANGES.items():
            freqs, s21, s11 = data[corner]["sparam"][tag]
            left.plot(freqs / 1e9, s21, line, color=COLOURS[corner], lw=1.2)
            right.plot(freqs / 1e9, s11, line, color=COLOURS[corner], lw=1.2)
    for axes, name in ((left, "|S21|"), (right, "|S11|")):
        shade_band(axes)
        axes.set_xlim(PLOT_HZ[0] / 1e9, PLOT_HZ[1] / 1e9)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(f"{name} (dB)")
        axes.set_title(name, fontsize=10)
        axes.grid(True, alpha=0.4)
    ranges = [Line2D([], [], color="black", ls=line, label=f"{label} range")
              for label, line in RANGES.values()]
    band = plt.Rectangle((0, 0), 1, 1, color="0.85", label="1.9 to 2.1 GHz")
    figure.legend(handles=corner_handles() + ranges + [band], loc="lower center", ncol=4, fontsize=8,
                  frameon=False)
    figure.suptitle("S-parameters at idle bias, extracted array", fontsize=11)
    figure.tight_layout(rect=(0, 0.11, 1, 1))
    finish(figure, out, "sparam.png")


def plot_compression(data, out):
    figure, axes = plt.subplots(2, 2, figsize=SIZE_IN, sharex=True)
    panels = [(axes[0, 0], "pout_dbm", "Pout (dBm)"), (axes[0, 1], "gain_db", "gain (dB)"),
              (axes[1, 0], "pae_pct", "PAE (%)")]
    for corner in CORNERS:
        steps, model = data[corner]["p1db"], data[corner]["model"]
        for panel, column, _ in panels:
            panel.plot(steps["pin_dbm"], steps[column], "o", color=COLOURS[corner], mfc="none", ms=3.5,
                       mew=0.8)
            panel.plot(model["pin_dbm"], model[column], "-", color=COLOURS[corner], lw=1)
    for panel, _, label in panels:
        panel.set_ylabel(label)
        panel.grid(True, alpha=0.4)
    axes[1, 0].set_xlabel("available input power (dBm)")
    axes[0, 1].tick_params(labelbottom=True)
    axes[0, 1].set_xlabel("available input power (dBm)")

    # the fourth panel holds only the legend
    axes[1, 1].axis("off")
    sources = [Line2D([], [], color="black", marker="o", ls="none", mfc="none", ms=3.5, mew=0.8,
                      label="extracted array"),
               Line2D([], [], color="black", lw=1, label="model")]
    axes[1, 1].legend(handles=corner_handles(lw=4) + sources, loc="center", fontsize=8, frameon=False)
    figure.suptitle(f"Compression at {F0 / 1e9:.1f} GHz, high range, extracted array and model",
                    fontsize=11)
    figure.tight_layout()
    finish(figure, out, "compression.png")


def plot_am_pm(data, out):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        model = data[corner]["model"]
        axes.plot(model["pin_dbm"], model["am_pm_deg"], color=COLOURS[corner], lw=1.2, label=corner)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("AM-PM (deg)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    axes.set_title(f"AM-PM at {F0 / 1e9:.1f} GHz, high range, model", fontsize=11)
    figure.tight_layout()
    finish(figure, out, "am_pm.png")


def plot_imd3(data, out):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        imd3 = data[corner]["imd3"]
        axes.plot(imd3["pout_tone_dbm"], imd3["imd3_dbc"], "o-", color=COLOURS[corner], ms=3, lw=1.2,
                  label=corner)
    axes.axhline(IMD3_LIMIT_DBC, color="black", ls="--", lw=1, label=f"limit, {IMD3_LIMIT_DBC:.0f} dBc")
    axes.axvline(IMD3_TONE_DBM, color="black", ls=":", lw=1, label=f"{IMD3_TONE_DBM:.0f} dBm a tone")
    axes.set_xlabel("output power per tone (dBm)")
    axes.set_ylabel("IMD3 (dBc)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    axes.set_title(f"Two-tone IMD3 at {F0 / 1e9:.1f} GHz, high range, model", fontsize=11)
    figure.tight_layout()
    finish(figure, out, "imd3.png")


def check_model(data):
    """Notes where the model's gain leaves the extracted array's by more than the tolerance."""
    for corner in CORNERS:
        steps, model = data[corner]["p1db"], data[corner]["model"]
        covered = (steps["pin_dbm"] >= model["pin_dbm"][0]) & (steps["pin_dbm"] <= model["pin_dbm"][-1])
        if not np.any(covered):
            print(f"note: {corner}: the model's curve does not reach the p1db bench's drive steps")
            continue
        error = np.interp(steps["pin_dbm"][covered], model["pin_dbm"], model["gain_db"]) \
            - steps["gain_db"][covered]
        worst = int(np.argmax(abs(error)))
        if abs(error[worst]) > MODEL_TOLERANCE_DB:
            print(f"note: {corner}: the model's gain is {error[worst]:+.2f} dB off the extracted array "
                  f"at {steps['pin_dbm'][covered][worst]:.0f} dBm in")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run of jewel_drive.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, DEFAULT_RUN),
                        help=f"output folder of the run (default {DEFAULT_RUN})")
    parser.add_argument("out", nargs="?", default=os.path.join(ROOT, DEFAULT_OUT),
                        help=f"folder for the PNG files (default {DEFAULT_OUT})")
    args = parser.parse_args()

    # every input is read and checked before the first plot is drawn
    try:
        data = load(args.run)
    except (InputError, ValueError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)

    os.makedirs(args.out, exist_ok=True)
    plot_sparam(data, args.out)
    plot_compression(data, args.out)
    plot_am_pm(data, args.out)
    plot_imd3(data, args.out)
    check_model(data)


if __name__ == "__main__":
    main()
