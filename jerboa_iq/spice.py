"""Decks written from bench templates and run by ngspice in a command bench's run folder."""
import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"^\s*(Error|ERROR)|aborted|timestep too small|can not be reused|mismatched", re.MULTILINE)


class BenchError(Exception):
    pass


def write_deck(run_folder, template, name, parameters=None, tokens=None):
    """The template with signoff's header and netlist, its .param defaults and its upper-case tokens replaced."""
    root = Path.cwd()
    title, body = (root / "bench" / template).read_text().replace("$ROOT", str(root)).split("\n", 1)
    for token, value in (tokens or {}).items():
        if token not in body:
            raise BenchError(f"{template}: no {token} to replace")
        body = body.replace(token, str(value))
    for key, value in (parameters or {}).items():
        body, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{template}: no .param {key} to set")
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", body]
    deck = Path(run_folder) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_ngspice(deck):
    """ngspice on a deck in its own folder; returns the log, kept beside the deck. A failed run raises BenchError."""
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"{deck.stem}: {reason}; see {deck.with_suffix('.log')}")
    return log


def run_deck(deck, expected):
    """Figures that the deck echoed; a failed run or a missing figure raises BenchError."""
    log = run_ngspice(deck)
    try:
        return read_figures(log, expected)
    except BenchError as error:
        raise BenchError(f"{deck.stem}: {error}; see {deck.with_suffix('.log')}") from None


def read_figures(log, expected):
    """The figures echoed as name = number; each expected one must be there and finite."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{line.strip()!r} is not a number") from None
    for key in expected:
        if key not in figures:
            raise BenchError(f"no {key}")
        if not math.isfinite(figures[key]):
            raise BenchError(f"{key} is not finite")
    return figures


def read_raw(path):
    """Vectors of the first plot of an ngspice ASCII raw file, by name, as real numpy arrays."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no raw file")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice ASCII raw file") from None
    if "complex" in next((line for line in lines if line.startswith("Flags:")), ""):
        raise BenchError(f"{path}: complex vectors are not read")

    names = []
    for line in lines[start:start + variables]:
        fields = line.split()
        if len(fields) < 2:
            raise BenchError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])

    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise BenchError(f"{path}: {line!r} is not a number") from None
    if len(numbers) != variables * points:
        raise BenchError(f"{path}: {len(numbers)} values where {variables} x {points} were expected")
    table = np.array(numbers).reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def device_nets(netlist, subckt):
    """Each device instance of a flat subcircuit, with the nets that carry its noise current.

    A MOS device's noise flows between drain and source, and a resistor's between its two ends. Capacitors make
    no noise and are left out.
    """
    body = None
    devices = {}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == subckt:
            body = True
            continue
        if body and fields[0].lower() == ".ends":
            break
        if not body or not fields[0].lower().startswith("x"):
            continue
        model = next((index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise BenchError(f"{subckt}: {fields[0]} is not a kit device; a flat (extracted) netlist is needed")
        name, nets, kind = fields[0].lower(), fields[1:model], fields[model]
        if "cap_mim" in kind:
            continue
        if "fet" in kind and len(nets) == 4:
            devices[name] = (nets[0], nets[2])
        elif "res_" in kind and len(nets) == 3:
            devices[name] = (nets[0], nets[1])
        else:
            raise BenchError(f"{subckt}: {fields[0]} ({kind}) has {len(nets)} nets")
    if body is None:
        raise BenchError(f"no subcircuit {subckt}")
    if not devices:
        raise BenchError(f"{subckt}: no devices")
    return devices
