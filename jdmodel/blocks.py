"""Block simulations for the model: decks, ngspice runs and their tables."""

import os
import re
import subprocess

import numpy as np

from jdmeas.spice import read_columns, read_sparams
from jdmeas.sweep import mean_over, settled_windows
from jdmeas.transient import tone_phasor

from .curves import Curve

F0 = 2.0e9
LOW_HZ = 10e6
SETTLE_PERIODS = 16
MINIMUM_STEPS = 10
DC_BLOCK_F = 100e-12
DECKS = os.path.join("benches", "model")

# columns of each stepped-drive table after time, in wrdata order
STEPPED = {
    "predrv_tran": ["src", "g1", "g2", "isup", "ibias"],
    "back_tran": ["src", "g2", "rfout", "isup", "drn"],
    "whole_tran": ["src", "rfout", "isup", "g1", "g2"],
}


class SimulationError(RuntimeError):
    """A block simulation that failed or left output that can't be read."""


class Runner:
    """Writes the block decks into one run folder and runs ngspice on them.

    Each deck is its body from benches/model behind the corner's header and
    netlist, so that the drawn array is its extracted netlist.
    """

    def __init__(self, folder, header, netlist, root):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path}: no such file; the model runs under signoff")
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        self.runs = {}

    def deck(self, name, params, lines=()):
        body = os.path.join(self.root, DECKS, f"{name}.inc")
        if not os.path.isfile(body):
            raise SimulationError(f"{body}: no such deck body")
        text = [f"jewel_drive model block {name}",
                f".include {self.header}",
                f".include {self.netlist}"]
        text += [f".param {key}={value:.9g}" for key, value in params.items()]
        text += list(lines) + [f".include {body}", ".end"]
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
        return path

    def start(self, name, params=None, lines=()):
        deck = self.deck(name, params or {}, lines)
        log = open(os.path.join(self.folder, f"{name}.log"), "w")
        self.runs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log)

    def wait(self, *names):
        for name in names:
            process, log = self.runs.pop(name)
            status = process.wait()
            log.close()
            check_log(os.path.join(self.folder, f"{name}.log"), status)

    def path(self, name):
        return os.path.join(self.folder, name)


def two_terminal(name, impedance, quiet=False, dc_block=DC_BLOCK_F):
    """Subcircuit lines of a series R with L or C that has the given impedance at f0.

    An inductive one has dc_block in series, and its L makes up for the
    block's reactance, so that the port keeps its own bias and its bias moves
    at the rate that the circuit's own DC block sets. A quiet one has a
    noiseless resistor.
    """
    omega = 2 * np.pi * F0
    if not impedance.real > 0:
        raise SimulationError(f"{name}: {impedance:.4g} ohm has no positive real part at f0")
    noisy = " noisy=0" if quiet else ""
    lines = [f".subckt {name} p n", f"r1 p m {impedance.real:.9g}{noisy}"]
    inductive = impedance.imag + 1 / (omega * dc_block)
    if inductive > 0:
        lines += [f"l1 m k {inductive / omega:.9g}", f"c1 k n {dc_block:.9g}"]
    else:
        lines += [f"c1 m n {-1.0 / (omega * impedance.imag):.9g}"]
    return lines + [f".ends {name}"]


def printed(path, name):
    """A value that ngspice's print wrote to a log as 'name = number'."""
    pattern = re.compile(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path, errors="replace") as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                return float(match.group(1))
    raise SimulationError(f"{path}: {name} was not printed")


def dc_capacitance(impedance, freq_hz):
    """Series capacitance of a port from its impedance at a low frequency."""
    if not impedance.imag < 0:
        raise SimulationError(f"{impedance:.4g} ohm at {freq_hz:.3g} Hz is not capacitive")
    return -1.0 / (2 * np.pi * freq_hz * impedance.imag)


def wire_capacitors(netlist, cell="jd_array"):
    """Capacitors in a cell's subcircuit of the run's netlist: zero for a schematic, many for an extraction."""
    count, inside = 0, False
    with open(netlist, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                inside = True
            elif inside and words[0].lower() == ".ends":
                return count
            elif inside and words[0][0] in "Cc":
                count += 1
    raise SimulationError(f"{netlist}: no subcircuit {cell}")


def check_log(path, status):
    """Raise on a non-zero exit or an error line in an ngspice log."""
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if line.lower().startswith(("error", "fatal"))
              or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if status != 0 or errors:
        tail = "\n".join((errors or lines)[-5:])
        raise SimulationError(f"{path}: ngspice exit status {status}\n{tail}")


def sparams(path):
    try:
        return read_sparams(path)
    except ValueError as error:
        raise SimulationError(str(error)) from error


def stepped(path, kind, settle_periods=SETTLE_PERIODS, minimum_steps=MINIMUM_STEPS):
    """Fundamental phasors and mean values of each settled drive step of a stepped-drive table.

    Returns (phasors, means): dicts from column name to one value a step.
    """
    names = STEPPED[kind]
    try:
        table = read_columns(path, 1 + len(names))
    except ValueError as error:
        raise SimulationError(str(error)) from error
    t = table[:, 0]
    if np.any(np.diff(t) <= 0):
        raise SimulationError(f"{path}: time does not rise")
    wave = {name: table[:, k + 1] for k, name in enumerate(names)}
    try:
        windows = settled_windows(t, wave["src"], F0, settle_periods)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if len(windows) < minimum_steps:
        raise SimulationError(f"{path}: {len(windows)} settled drive steps where {minimum_steps} "
                              f"or more were expected; the run may have stopped early")
    phasors = {name: np.array([tone_phasor(t, wave[name], F0, *window) for window in windows])
               for name in names}
    means = {name: np.array([mean_over(t, wave[name], *window) for window in windows])
             for name in names}
    return phasors, means


def curve(phasors, out):
    """Curve of a block from its stepped drive: out against the source EMF."""
    emf = phasors["src"]
    return Curve(np.abs(emf), phasors[out] / emf)


def single(path, columns):
    """The one row of a one-point noise or AC table, less its frequency."""
    try:
        table = read_columns(path, columns)
    except ValueError as error:
        raise SimulationError(str(error)) from error
    if table.shape[0] != 1:
        raise SimulationError(f"{path}: {table.shape[0]} rows where one was expected")
    if abs(table[0, 0] - F0) > 1.0:
        raise SimulationError(f"{path}: taken at {table[0, 0]:.4g} Hz, not {F0:.4g} Hz")
    return table[0, 1:]


def small_signal(runner):
    """Idle currents and the S-parameters of the three blocks, each block drawing the other's current."""
    runner.start("predrv_op", {"iarray": 0.0})
    runner.start("back_op", {"ipredrv": 0.0})
    runner.wait("predrv_op", "back_op")
    load = {"iarray": printed(runner.path("back_op.log"), "idle"),
            "ipredrv": printed(runner.path("predrv_op.log"), "idle")}

    runner.start("inmatch_sp")
    runner.start("predrv_sp", {"iarray": load["iarray"]})
    runner.start("back_sp", {"ipredrv": load["ipredrv"]})
    runner.wait("inmatch_sp", "predrv_sp", "back_sp")
    inmatch = sparams(runner.path("inmatch_sp.txt"))
    predriver = sparams(runner.path("predrv_sp.txt"))
    array = {"high": sparams(runner.path("back_sp_hi.txt")),
             "low": sparams(runner.path("back_sp_lo.txt"))}
    return load, inmatch, predriver, array
