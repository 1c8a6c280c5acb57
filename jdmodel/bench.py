"""The model bench: block simulations, the model, and the whole driver's OP1dB on transistors."""

import csv
import json
import os
import sys

import numpy as np

from jdmeas import dbm_to_w, p1db, pae_pct, w_to_dbm

from . import blocks
from .blocks import Runner, SimulationError
from .curves import CurveError, fit_rapp, fit_saleh_phase
from .driver import F0, R0, DriverModel, Supply, input_impedance, op1db_error_db, point, source_emf, thevenin

PIN_START_DBM = -20.0
STEPS = 30
STEP_NS = 12
IMD3_TONE_DBM = 2.0
IMD3_SWEEP_DBM = np.arange(-10.0, 10.01, 1.0)
BACK_MARGIN_DB = 1.0


def terminations(source, load=None, dc_block=blocks.DC_BLOCK_F):
    """Deck lines for the Thevenin source and, where given, the load between blocks."""
    lines = (blocks.two_terminal("model_source", source, dc_block=dc_block)
             + blocks.two_terminal("model_source_quiet", source, True, dc_block))
    if load is not None:
        lines += blocks.two_terminal("model_load", load) + blocks.two_terminal("model_load_quiet", load, True)
    return lines


def voltage_gain(network, z_source, z_load):
    """V(port 2) over the source EMF, with port 1 fed from z_source and port 2 loaded by z_load."""
    z11, z12, z21, z22 = network.z[point(network, F0)].flatten()
    return complex(z21 * z_load / ((z_source + z11) * (z_load + z22) - z12 * z21))


def drive(start, steps=STEPS):
    return {"a0": start, "pstep": 1.0, "nstep": steps, "tstep": STEP_NS * 1e-9}


def build(runner, corner, vdd):
    """Simulate the blocks in runner's folder and compose the model from them."""
    load, inmatch, predriver, array = blocks.small_signal(runner)
    predriver_load, array_load = {"iarray": load["iarray"]}, {"ipredrv": load["ipredrv"]}

    # Thevenin sources and loads between the blocks at f0, and the DC block
    # behind each source from its impedance at 10 MHz
    g1_transfer, g1_source = thevenin(inmatch, F0)
    g2_load = input_impedance(array["high"], F0)
    g2_source = thevenin(predriver, F0, g1_source)[1]
    g1_low = thevenin(blocks.sparams(runner.path("inmatch_sp_lf.txt")), blocks.LOW_HZ)[1]
    g2_low = thevenin(blocks.sparams(runner.path("predrv_sp_lf.txt")), blocks.LOW_HZ, g1_low)[1]
    g1_block = blocks.dc_capacitance(g1_low, blocks.LOW_HZ)
    g2_block = blocks.dc_capacitance(g2_low, blocks.LOW_HZ)
    g1_start = source_emf(PIN_START_DBM) * abs(g1_transfer)
    g2_start = (g1_start * abs(voltage_gain(predriver, g1_source, g2_load))
                * abs((g2_load + g2_source) / g2_load) * 10 ** (-BACK_MARGIN_DB / 20))

    # large signal and noise
    runner.start("predrv_tran", {**drive(g1_start), **predriver_load},
                 terminations(g1_source, g2_load, g1_block))
    runner.start("back_tran", {**drive(g2_start, STEPS + 2 * int(BACK_MARGIN_DB)), **array_load},
                 terminations(g2_source, dc_block=g2_block))
    runner.start("predrv_noise", predriver_load, terminations(g1_source, g2_load, g1_block))
    runner.start("back_noise", array_load, terminations(g2_source, dc_block=g2_block))
    runner.wait("predrv_tran", "back_tran", "predrv_noise", "back_noise")

    predriver_steps, predriver_means = blocks.stepped(runner.path("predrv_tran.txt"), "predrv_tran")
    array_steps, array_means = blocks.stepped(runner.path("back_tran.txt"), "back_tran")
    model = DriverModel(
        corner=corner,
        inmatch=inmatch,
        predriver=predriver,
        array=array,
        predriver_curve=blocks.curve(predriver_steps, "g2"),
        array_curve=blocks.curve(array_steps, "rfout"),
        predriver_supply=Supply(np.abs(predriver_steps["src"]),
                                vdd * (-predriver_means["isup"] - predriver_means["ibias"] - load["iarray"])),
        array_supply=Supply(np.abs(array_steps["src"]), vdd * (-array_means["isup"] - load["ipredrv"])),
        predriver_noise_v=float(blocks.single(runner.path("predrv_noise.txt"), 2)[0]),
    )
    for range_name, tag in (("high", "hi"), ("low", "lo")):
        model.array_noise_v[range_name] = float(blocks.single(runner.path(f"back_noise_{tag}.txt"), 2)[0])
        real, imag = blocks.single(runner.path(f"back_ac_{tag}.txt"), 3)
        model.array_transfer[range_name] = complex(real, imag)
    model.sources = {
        "corner": corner,
        "simulations": {name: f"{name}.sp" for name in
                        ("predrv_op", "back_op", "inmatch_sp", "predrv_sp", "back_sp", "predrv_tran",
                         "back_tran", "predrv_noise", "back_noise")},
        "idle_a": load,
        "dc_block_f": {"g1": g1_block, "g2": g2_block},
        "g1_source_ohm": [g1_source.real, g1_source.imag],
        "g2_load_ohm": [g2_load.real, g2_load.imag],
        "g2_source_ohm": [g2_source.real, g2_source.imag],
    }
    return model


def transistors(runner, vdd):
    """Pin, Pout, DC power and G2 phasor of each step of the whole driver's stepped drive."""
    steps, means = blocks.stepped(runner.path("whole_tran.txt"), "whole_tran")
    pin = w_to_dbm(np.abs(steps["src"]) ** 2 / (8 * R0))
    pout = w_to_dbm(np.abs(steps["rfout"]) ** 2 / (2 * R0))
    return pin, pout, vdd * -means["isup"], steps["g2"]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def report(model, folder):
    """Print the model's figures and write its curves and records into folder."""
    ip1, op1 = model.p1db()
    print(f"op1db_dbm = {op1:.4f}")
    print(f"ip1db_dbm = {ip1:.4f}")

    # small signal, composed from the three blocks
    for range_name, tag in (("high", "hi"), ("low", "lo")):
        print(f"gain_{tag}_db = {model.gain_db(range_name):.4f}")
        print(f"s11_{tag}_db = {model.match_db(range_name, 1):.4f}")
        print(f"s22_{tag}_db = {model.match_db(range_name, 2):.4f}")
    for step in model.step_db():
        print(f"step_db = {step:.4f}")
    print(f"step_err_max_db = {np.max(np.abs(model.step_error_db())):.4f}")

    # distortion and efficiency at the compression point
    print(f"am_pm_deg_op1db = {model.am_pm_deg(ip1)[0]:.4f}")
    print(f"imd3_dbc = {model.imd3_dbc(IMD3_TONE_DBM):.4f}")
    print(f"pae_pct = {model.pae_pct(ip1):.4f}")

    # output noise, an estimate from .noise
    for range_name, tag in (("high", "hi"), ("low", "lo")):
        print(f"noise_{tag}_dbm_hz = {model.noise_dbm_hz(range_name):.4f}")
        print(f"noise_{tag}_nv_rthz = {1e9 * model.noise_v(range_name):.4f}")

    # smooth fits of the whole driver's AM-AM and AM-PM, for the record
    pin = model.pin_grid_dbm()
    emf = source_emf(pin)
    rapp = fit_rapp(emf, np.abs(model.output(emf)))
    saleh = fit_saleh_phase(emf, np.radians(model.am_pm_deg(pin)))
    print(f"rapp_smoothness = {rapp.smoothness:.4f}")
    print(f"rapp_rms_db = {rapp.rms_db:.4f}")
    print(f"saleh_rms_deg = {saleh.rms_deg:.4f}")
    print("note: the model interpolates the block tables; the Rapp and Saleh fits are printed "
          "for the record")

    # curves for the datasheet and the records
    pout = model.pout_dbm(pin)
    write_csv(os.path.join(folder, "model_curve.csv"),
              ["pin_dbm", "pout_dbm", "gain_db", "am_pm_deg", "pae_pct"],
              [[f"{a:.3f}", f"{b:.4f}", f"{b - a:.4f}", f"{c:.4f}", f"{d:.4f}"]
               for a, b, c, d in zip(pin, pout, model.am_pm_deg(pin), model.pae_pct(pin))])
    rows = []
    for tone in IMD3_SWEEP_DBM:
        try:
            rows.append([f"{tone:.1f}", f"{model.imd3_dbc(tone):.4f}"])
        except ValueError:
            break
    write_csv(os.path.join(folder, "model_imd3.csv"), ["pout_tone_dbm", "imd3_dbc"], rows)
    for range_name, tag in (("high", "hi"), ("low", "lo")):
        net = model.chain(range_name)
        write_csv(os.path.join(folder, f"model_sparam_{tag}.csv"),
                  ["freq_hz", "s11_db", "s21_db", "s22_db"],
                  [[f"{f:.6g}"] + [f"{20 * np.log10(abs(net.s[k, i, j])):.4f}"
                                   for i, j in ((0, 0), (1, 0), (1, 1))]
                   for k, f in enumerate(net.f)])
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({**model.sources,
                   "rapp": vars(rapp), "saleh": vars(saleh),
                   "noise": "estimate from .noise at 2.0 GHz; ngspice has no periodic noise analysis"},
                  handle, indent=2)


def compare(model, folder, pin_tr, pout_tr, pdc_tr, g2_tr):
    """Print the whole driver's figures beside the model's, and write its curve into folder."""
    ip1, op1 = model.p1db()
    ip1_tr, op1_tr = p1db(pin_tr, pout_tr)

    # where the two differ: the G2 swing that the pre-driver block predicts, up to 3 dB past IP1dB
    upto = pin_tr <= ip1_tr + 3.0
    g2_error = 20 * np.log10(np.abs(model.g2_voltage(source_emf(pin_tr[upto]))) / np.abs(g2_tr[upto]))
    print(f"g2_err_max_db = {np.max(np.abs(g2_error)):.4f}")
    print(f"op1db_tr_dbm = {op1_tr:.4f}")
    print(f"op1db_err_db = {op1db_error_db(op1, op1_tr):.4f}")
    print(f"ip1db_tr_dbm = {ip1_tr:.4f}")
    print(f"gain_tr_ss_db = {np.mean(pout_tr[:3] - pin_tr[:3]):.4f}")
    pdc_at = np.interp(ip1_tr, pin_tr, pdc_tr)
    print(f"pae_tr_pct = {pae_pct(dbm_to_w(op1_tr), dbm_to_w(ip1_tr), pdc_at):.4f}")

    pae_tr = pae_pct(dbm_to_w(pout_tr), dbm_to_w(pin_tr), pdc_tr)
    write_csv(os.path.join(folder, "whole_curve.csv"),
              ["pin_dbm", "pout_dbm", "gain_db", "pae_pct"],
              [[f"{a:.3f}", f"{b:.4f}", f"{b - a:.4f}", f"{c:.4f}"]
               for a, b, c in zip(pin_tr, pout_tr, pae_tr)])


def whole_driver_wanted(corner):
    """Whether this run simulates the whole driver on transistors beside the model.

    The specification sets the model's agreement on OP1dB at typical, so the
    whole driver's stepped drive, the longest simulation of the bench, runs
    at tt and at any corner where --at whole=1 asks for it (make records).
    """
    return corner == "tt" or float(os.environ.get("SIGNOFF_WHOLE", "0")) > 0


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())

    # which view of the array this run simulates
    print(f"array_wire_caps = {blocks.wire_capacitors(os.environ['SIGNOFF_NETLIST'])}")

    # the whole driver runs beside the blocks and shares nothing with them
    whole = whole_driver_wanted(corner)
    if whole:
        runner.start("whole_tran")
    model = build(runner, corner, vdd)
    print(f"note: model at {corner} from the block simulations "
          f"{', '.join(model.sources['simulations'])} of this run")
    report(model, folder)
    if whole:
        runner.wait("whole_tran")
        compare(model, folder, *transistors(runner, vdd))
    else:
        print(f"note: the whole driver on transistors was not run at {corner}: the model's agreement "
              "on OP1dB is judged at tt, and make records runs it at every corner")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, CurveError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
