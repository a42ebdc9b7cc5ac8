"""Decks of the model's runs, rendered and run through ngspice."""

import re
import subprocess
from pathlib import Path

from measure.records import read_rows, read_wrdata

DECKS = Path(__file__).resolve().parent / "decks"
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")
ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|simulation interrupted|"
                    r"doanalyses: |no such vector|could not find|unknown subckt", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or left a figure out."""


def render(name, values):
    """Deck text of decks/NAME.sp with every @KEY@ replaced."""
    text = (DECKS / f"{name}.sp").read_text()

    def replace(match):
        key = match.group(1)
        if key not in values:
            raise KeyError(f"deck {name}: no value for @{key}@")
        return str(values[key])

    return PLACEHOLDER.sub(replace, text)


def run(name, values, folder):
    """Run deck NAME in its own folder and return the figures it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(render(name, values))
    log = folder / f"{name}.log"
    print(f"model: running {folder.name}", flush=True)
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, check=False).returncode
    text = check_log(deck, log, status)
    figures = {}
    for line in text.splitlines():
        match = ECHOED.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{deck}: {line.strip()!r} is not a number") from None
    return figures


def check_log(deck, log, status):
    """Text of a run's log, after its exit status and every error line are checked."""
    text = Path(log).read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}, see {log}")
    for line in text.splitlines():
        if ERRORS.search(line):
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return text


def rows(path, columns):
    """Plain table of numbers written by wrdata."""
    return read_rows(path, columns)


def record(folder, filename, names):
    """Vectors written by wrdata in a run's folder."""
    return read_wrdata(Path(folder) / filename, names)
