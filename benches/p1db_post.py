"""Figures of the p1db bench from the stepped-drive transient in $SIGNOFF_DIR."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas import dbm_to_w, p1db, pae_pct  # noqa: E402
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.sweep import final_windows, mean_over, step_powers  # noqa: E402
from jdmeas.transient import tone_phasor  # noqa: E402

F0 = 2.0e9
MEASURE_PERIODS = 8
COLUMNS = ["src", "rfout", "isup", "vdd", "vss", "vsso", "drn", "g2", "g1", "vddp", "x1", "x16",
           "vcas_sw", "pd_d", "pd_d1", "pd_gcas", "out_mid", "i_choke", "i_tank", "stab_mid", "rfout_d",
           "i_harmonic_tank", "snub", "i_snub1", "i_snub2"]
HELD_COLUMNS = ["src", "rfout", "isup", "g2", "g1"]
Q_AT_F0 = 10.0

# device terminals for the stress table: (name, rating in V, plus node, minus node)
STRESS = [
    ("cell_cs_vds", 1.95, "x1", "vsso"),
    ("cell_cs_vgs", 1.95, "g2", "vsso"),
    ("cell_cs_vgd", 1.95, "g2", "x1"),
    ("cell_cas_vds_on", 10.5, "drn", "x1"),
    ("cell_cas_vdg_on", 5.5, "drn", "vdd"),
    ("cell_cas_vdg_sw", 5.5, "drn", "vcas_sw"),
    ("cell_cas_vgs_on", 5.5, "vdd", "x1"),
    ("mim_ch", 5.0, "drn", "vdd"),
    ("mim_tank", 5.0, "drn", "out_mid"),
    ("mim_out", 5.0, "out_mid", "rfout_d"),
    ("mim_stab", 5.0, "stab_mid", "g2"),
    ("mim_decoupling", 5.0, "vdd", "vsso"),
    ("mim_vddp", 5.0, "vddp", "vsso"),
    ("mim_vcas_sw", 5.0, "vcas_sw", "vsso"),
    ("predrv_cs_vds", 1.95, "pd_d1", "vss"),
    ("predrv_cs_vgs", 1.95, "g1", "vss"),
    ("predrv_cs_vgd", 1.95, "g1", "pd_d1"),
    ("predrv_cas_vds", 10.5, "pd_d", "pd_d1"),
    ("predrv_cas_vdg", 5.5, "pd_d", "pd_gcas"),
    ("predrv_cas_vgs", 5.5, "pd_gcas", "pd_d1"),
    ("mim_cc", 5.0, "pd_d", "g2"),
    ("mim_cf", 5.0, "pd_d", "g1"),
    ("rsw_n_vds", 10.5, "vcas_sw", "vsso"),
    ("rsw_n_vdg", 5.5, "vcas_sw", "vsso"),
    ("rsw_p_vsd", 10.5, "vdd", "vcas_sw"),
    # cell 16 switches with RANGE; in the high range it carries the same drive
    ("cell_cs_vds_sw", 1.95, "x16", "vsso"),
    ("cell_cs_vgd_sw", 1.95, "g2", "x16"),
    ("cell_cas_vds_sw", 10.5, "drn", "x16"),
    ("cell_cas_vgs_sw", 5.5, "vcas_sw", "x16"),
]


def step_windows(t, emf):
    """The last MEASURE_PERIODS of each drive step, where the bias has had longest to settle."""
    return final_windows(t, emf, F0, MEASURE_PERIODS)


def network_losses(*decks):
    """Series resistances of the output network's inductors and of the RFOUT bond, from the netlists."""
    text = "\n".join(open(deck).read() for deck in decks)
    deck = " and ".join(decks)
    found = {}
    for name, pattern in (("choke", r"^xlch\s+VDD\s+DRN\s+ind_q10\s+l=([0-9.]+)n"),
                          ("harmonic_tank", r"^xlt\s+DRN\s+mid\s+ind_q10\s+l=([0-9.]+)n"),
                          ("bond", r"^rbout\s+\S+\s+RFOUT_D\s+([0-9.]+)\s*$")):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise ValueError(f"{deck}: no line for the {name} of the output network")
        found[name] = float(match.group(1))
    ohm = {name: 2 * np.pi * F0 * found[name] * 1e-9 / Q_AT_F0 for name in ("choke", "harmonic_tank")}
    ohm["bond"] = found["bond"]
    return ohm


def network_efficiency(t, wave, window, ohm):
    """Power into the 50 ohm load over the power that the array delivers at DRN, in %.

    The network's losses are the AC power in its inductors' series resistance,
    in the RFOUT damping branch and in the RFOUT bond, so that their sum with
    the load is the RF power at DRN.
    """
    load = mean_over(t, wave["rfout"] ** 2, *window) / 50.0
    choke_dc = mean_over(t, wave["i_choke"], *window)
    choke = ohm["choke"] * (mean_over(t, wave["i_choke"] ** 2, *window) - choke_dc ** 2)
    tank = ohm["harmonic_tank"] * mean_over(t, wave["i_harmonic_tank"] ** 2, *window)
    bond = ohm["bond"] * load / 50.0
    damping = mean_over(t, (wave["rfout_d"] - wave["snub"]) * (wave["i_snub1"] + wave["i_snub2"]), *window)
    return 100.0 * load / (load + choke + tank + bond + damping)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_columns(os.path.join(folder, "p1db.txt"), 1 + len(COLUMNS))
    t = table[:, 0]
    wave = {name: table[:, k + 1] for k, name in enumerate(COLUMNS)}
    windows = step_windows(t, wave["src"])
    if len(windows) < 5:
        raise ValueError(f"only {len(windows)} drive steps were long enough")

    # powers of each drive step, over its last periods
    pin_dbm, pout_dbm = step_powers(t, wave["src"], wave["rfout"], F0, windows)
    pdc_w = np.array([vdd * -mean_over(t, wave["isup"], *window) for window in windows])

    # compression point and efficiency there
    ip1, op1 = p1db(pin_dbm, pout_dbm)
    pdc_at = np.interp(ip1, pin_dbm, pdc_w)
    print(f"op1db_dbm = {op1:.4f}")
    print(f"ip1db_dbm = {ip1:.4f}")
    print(f"gain_ss_db = {np.mean(pout_dbm[:3] - pin_dbm[:3]):.4f}")
    print(f"pae_pct = {pae_pct(dbm_to_w(op1), dbm_to_w(ip1), pdc_at):.4f}")
    print(f"pdc_op1db_mw = {1e3 * pdc_at:.4f}")

    # saturation and peak efficiency over the whole sweep
    print(f"psat_dbm = {np.max(pout_dbm):.4f}")
    print(f"pae_peak_pct = {np.max(pae_pct(dbm_to_w(pout_dbm), dbm_to_w(pin_dbm), pdc_w)):.4f}")
    gain = pout_dbm - pin_dbm
    print(f"gain_rise_db = {np.max(gain) - gain[0]:.4f}")

    # output network's efficiency at OP1dB
    ohm = network_losses(*(os.path.join(folder, name) for name in ("run.sp", "cells.spice")))
    efficiency = [network_efficiency(t, wave, window, ohm) for window in windows]
    print(f"network_eff_pct = {np.interp(ip1, pin_dbm, efficiency):.4f}")

    # the step nearest OP1dB
    nearest = int(np.argmin(abs(pin_dbm - ip1)))
    window = windows[nearest]
    print(f"vdrn_mean_v = {mean_over(t, wave['drn'], *window):.4f}")
    out = [abs(tone_phasor(t, wave["rfout"], k * F0, *window)) for k in (1, 2, 3)]
    print(f"spur_dbc = {20 * np.log10(max(out[1:]) / out[0]):.4f}")
    drain = wave["drn"] - wave["vsso"]
    ratio = [abs(tone_phasor(t, drain, 2 * F0, *w)) / abs(tone_phasor(t, drain, F0, *w)) for w in windows]
    print(f"v2v1_op1db = {np.interp(ip1, pin_dbm, ratio):.4f}")

    # supply split at OP1dB: the choke feeds the array, the tuned load the pre-driver
    split = {"array": mean_over(t, wave["i_choke"], *window),
             "predrv": mean_over(t, wave["i_tank"], *window)}
    total = pdc_w[nearest] / vdd
    print(f"i_total_ma = {1e3 * total:.4f}")
    print(f"i_array_ma = {1e3 * split['array']:.4f}")
    print(f"i_predrv_ma = {1e3 * split['predrv']:.4f}")
    print(f"i_rest_ma = {1e3 * (total - split['array'] - split['predrv']):.4f}")

    # peak stress over every drive step, up to the top one
    print(f"stress_pin_top_dbm = {np.max(pin_dbm):.4f}")
    span = t <= windows[-1][1]
    for name, rating, plus, minus in STRESS:
        peak = float(np.max(abs(wave[plus][span] - wave[minus][span])))
        print(f"peak_{name}_v = {peak:.4f}")
        if peak > rating:
            print(f"note: {name} peaks at {peak:.3f} V, over its {rating} V rating")

    held(folder, t, wave, windows, pin_dbm, pout_dbm)


def held(folder, t, wave, drive_windows, pin_dbm, pout_dbm):
    """The held tone near IP1dB against the drive step at the same power."""
    table = read_columns(os.path.join(folder, "p1db_held.txt"), 1 + len(HELD_COLUMNS))
    th = table[:, 0]
    hold = {name: table[:, k + 1] for k, name in enumerate(HELD_COLUMNS)}
    windows = step_windows(th, hold["src"])
    if len(windows) != 1 or windows[0][1] - th[0] < 249e-9:
        raise ValueError(f"the held tone should be one step of at least 250 ns, not {len(windows)} steps")
    pin, pout = (x[0] for x in step_powers(th, hold["src"], hold["rfout"], F0, windows))
    match = np.flatnonzero(abs(pin_dbm - pin) < 0.1)
    if match.size != 1:
        raise ValueError(f"no drive step is at the held tone's {pin:.2f} dBm")
    stepped = pout_dbm[match[0]] - pin_dbm[match[0]]
    print(f"held_dbm = {pin:.4f}")
    print(f"held_gain_db = {pout - pin:.4f}")
    print(f"stepped_gain_db = {stepped:.4f}")
    print(f"settle_error_db = {stepped - (pout - pin):.4f}")
    print(f"settle_error_abs_db = {abs(stepped - (pout - pin)):.4f}")

    # drift of the held tone over its last 50 ns, from the slower G1 and VBN
    earlier = (windows[0][1] - 50e-9 - MEASURE_PERIODS / F0, windows[0][1] - 50e-9)
    pout_earlier = step_powers(th, hold["src"], hold["rfout"], F0, [earlier])[1][0]
    print(f"held_drift_db = {pout - pout_earlier:.4f}")
    g2_step = mean_over(t, wave["g2"], *drive_windows[match[0]])
    print(f"note: G2 is {g2_step:.4f} V at the end of the drive step and "
          f"{mean_over(th, hold['g2'], *windows[0]):.4f} V at the end of the held tone")


if __name__ == "__main__":
    main()
