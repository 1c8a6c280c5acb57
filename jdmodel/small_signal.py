"""The model's small-signal view alone: the three blocks' S-parameters and their cascade."""

import os
import sys

from . import blocks
from .blocks import Runner, SimulationError
from .driver import cascade, network_gain_db, network_match_db, step_db


def main():
    folder = os.environ["SIGNOFF_DIR"]
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd())
    print(f"array_wire_caps = {blocks.wire_capacitors(os.environ['SIGNOFF_NETLIST'])}")

    _, inmatch, predriver, array = blocks.small_signal(runner)
    for step in step_db(inmatch, predriver, array):
        print(f"step_db = {step:.4f}")
    for range_name, tag in (("high", "hi"), ("low", "lo")):
        net = cascade(inmatch, predriver, array[range_name])
        print(f"gain_{tag}_db = {network_gain_db(net):.4f}")
        print(f"s11_{tag}_db = {network_match_db(net, 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"model_ss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
