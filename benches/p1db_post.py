"""Figures of the p1db bench from the stepped-drive transient in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas import dbm_to_w, p1db, pae_pct  # noqa: E402
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.sweep import mean_over, settled_windows, step_powers  # noqa: E402
from jdmeas.transient import tone_phasor  # noqa: E402

F0 = 2.0e9
SETTLE_PERIODS = 16
COLUMNS = ["src", "rfout", "isup", "vdd", "vss", "vsso", "drn", "g2", "g1", "vddp", "x1", "x16",
           "vcas_sw", "pd_d", "pd_d1", "pd_gcas", "out_mid", "i_choke", "i_tank", "stab_mid", "rfout_d"]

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
]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_columns(os.path.join(folder, "p1db.txt"), 1 + len(COLUMNS))
    t = table[:, 0]
    wave = {name: table[:, k + 1] for k, name in enumerate(COLUMNS)}
    windows = settled_windows(t, wave["src"], F0, SETTLE_PERIODS)
    if len(windows) < 5:
        raise ValueError(f"only {len(windows)} drive steps were long enough")

    # powers of each drive step, over its settled periods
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

    # the step nearest OP1dB
    nearest = int(np.argmin(abs(pin_dbm - ip1)))
    window = windows[nearest]
    print(f"vdrn_mean_v = {mean_over(t, wave['drn'], *window):.4f}")
    out = [abs(tone_phasor(t, wave["rfout"], k * F0, *window)) for k in (1, 2, 3)]
    print(f"spur_dbc = {20 * np.log10(max(out[1:]) / out[0]):.4f}")
    drn1 = tone_phasor(t, wave["drn"], F0, *window)
    drn2 = tone_phasor(t, wave["drn"], 2 * F0, *window)
    print(f"v2v1_op1db = {abs(drn2) / abs(drn1):.4f}")

    # supply split at OP1dB: the choke feeds the array, the tuned load the pre-driver
    split = {"array": mean_over(t, wave["i_choke"], *window),
             "predrv": mean_over(t, wave["i_tank"], *window)}
    total = pdc_w[nearest] / vdd
    print(f"i_total_ma = {1e3 * total:.4f}")
    print(f"i_array_ma = {1e3 * split['array']:.4f}")
    print(f"i_predrv_ma = {1e3 * split['predrv']:.4f}")
    print(f"i_rest_ma = {1e3 * (total - split['array'] - split['predrv']):.4f}")

    # peak stress up to 6 dB past the compression point
    last = max(window[1] for window, pin in zip(windows, pin_dbm) if pin <= ip1 + 6.0 + 1e-9)
    span = t <= last
    for name, rating, plus, minus in STRESS:
        peak = float(np.max(abs(wave[plus][span] - wave[minus][span])))
        print(f"peak_{name}_v = {peak:.4f}")
        if peak > rating:
            print(f"note: {name} peaks at {peak:.3f} V, over its {rating} V rating")


if __name__ == "__main__":
    main()
