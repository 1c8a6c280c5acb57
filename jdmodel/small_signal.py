"""The model's small-signal view alone: the three blocks' S-parameters and their cascade."""

import os
import sys

import numpy as np

from jdmeas import gain_db

from . import blocks
from .blocks import Runner, SimulationError
from .driver import BAND_HZ, F0, cascade, point, step_db


def main():
    folder = os.environ["SIGNOFF_DIR"]
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
    print(f"array_wire_caps = {blocks.wire_capacitors(os.environ['SIGNOFF_NETLIST'])}")

    _, inmatch, predriver, array = blocks.small_signal(runner)
    for step in step_db(inmatch, predriver, array):
        print(f"step_db = {step:.4f}")
    for range_name, tag in (("high", "hi"), ("low", "lo")):
        net = cascade(inmatch, predriver, array[range_name])
        band = (net.f >= BAND_HZ[0] - 1.0) & (net.f <= BAND_HZ[-1] + 1.0)
        print(f"gain_{tag}_db = {float(gain_db(net.s[point(net, F0), 1, 0])):.4f}")
        print(f"s11_{tag}_db = {float(np.max(gain_db(net.s[band, 0, 0]))):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"model_ss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
