"""The gain step where the high range is 6 dB under its OP1dB, and each range's gain rise."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from jdmeas import p1db  # noqa: E402
from jdmeas.spice import read_columns  # noqa: E402
from jdmeas.sweep import final_windows, step_powers  # noqa: E402

F0 = 2.0e9
MEASURE_PERIODS = 8
BACK_OFF_DB = 6.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_columns(os.path.join(folder, "opstep.txt"), 6)
    t, emf, high, low = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    windows = final_windows(t, emf, F0, MEASURE_PERIODS)
    if len(windows) < 10:
        raise ValueError(f"only {len(windows)} drive steps were long enough")
    pin, pout_high = step_powers(t, emf, high, F0, windows)
    pout_low = step_powers(t, emf, low, F0, windows)[1]
    gain_high, gain_low = pout_high - pin, pout_low - pin

    # operating power: the high range's output 6 dB under its OP1dB
    ip1, op1 = p1db(pin, pout_high)
    target = op1 - BACK_OFF_DB
    if not pout_high[0] < target < pout_high.max():
        raise ValueError(f"{target:.2f} dBm lies outside the high range's sweep")
    rising = np.flatnonzero(pout_high >= target)[0]
    pin_op = np.interp(target, pout_high[rising - 1:rising + 1], pin[rising - 1:rising + 1])
    step = np.interp(pin_op, pin, gain_high) - np.interp(pin_op, pin, gain_low)
    print(f"op1db_dbm = {op1:.4f}")
    print(f"pin_op_dbm = {pin_op:.4f}")
    print(f"step_op_db = {step:.4f}")
    print(f"gain_rise_hi_db = {gain_high.max() - gain_high[0]:.4f}")
    print(f"gain_rise_lo_db = {gain_low.max() - gain_low[0]:.4f}")
    print(f"note: the low range is swept to {pin[-1]:.1f} dBm of input, where its gain is "
          f"{gain_low[-1] - gain_low[0]:+.2f} dB from -20 dBm")


if __name__ == "__main__":
    main()
