"""Running ngspice in batch and reading what it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

# CPU seconds of each run of this process, as (deck, seconds)
spent = []

FATAL = re.compile(r"^\s*(error|fatal)\b|\bfailed\b|could not find|singular matrix|timestep too small|no such vector", re.IGNORECASE)


def run(deck, cwd=None, log=None):
    """Run one deck in batch; raise RuntimeError if ngspice fails or its log reports an error."""
    deck = Path(deck)
    cwd = Path(cwd) if cwd else deck.parent
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=cwd,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = status = os.waitstatus_to_exitcode(wait_status)
    spent.append((deck, usage.ru_utime + usage.ru_stime))

    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and not line.lstrip().lower().startswith(("warning", "note"))]
    if status != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {status}): " + "; ".join(bad[:3]))
    return text


def read_wrdata(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")

    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")

    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    if names is None:
        return columns
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def defined_subckts(netlist, depth=3):
    """Names of the subcircuits that a netlist defines, following its includes."""
    netlist = Path(os.path.expandvars(str(netlist)))
    if not netlist.is_file():
        raise ValueError(f"no netlist {netlist}")
    names = set()
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif len(words) > 1 and words[0].lower() == ".include" and depth > 0:
            names |= defined_subckts(words[1].strip("'\""), depth - 1)
    return names


def require_cells(netlist, cells):
    """Raise unless the netlist defines every cell: a bench never falls back to another view."""
    missing = [cell for cell in cells if cell.lower() not in defined_subckts(netlist)]
    if missing:
        raise ValueError(f"{netlist} lacks {', '.join(missing)}")


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    """Every "name = number" line of a log, as name: [values in order]."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if np.isfinite(value):
                found.setdefault(match.group(1).lower(), []).append(value)
    return found


def set_params(text, params):
    """Deck text with each .param of the given names set anew; a name the deck lacks raises."""
    lines = text.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"(^\s*\.param\b.*?\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|[^\s]+)", re.IGNORECASE)
        hits = [k for k, line in enumerate(lines) if pattern.search(line)]
        if not hits:
            raise ValueError(f"the deck has no .param {name}")
        for k in hits:
            lines[k] = pattern.sub(lambda match: match.group(1) + f"{value:.6g}", lines[k], count=1)
    return "\n".join(lines) + "\n"


def run_block_deck(deck, folder, header, netlist, params=None, wanted=()):
    """Run a block's own deck bench with the corner prepended and return its printed figures."""
    deck = Path(deck)
    text = deck.read_text()
    title, _, body = text.partition("\n")
    copy = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    if params:
        copy = set_params(copy, params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text(copy)
    found = figures(run(path, cwd=folder, log=folder / (deck.stem + ".log")))
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise ValueError(f"{deck.name} printed no {', '.join(missing)}")
    return found
