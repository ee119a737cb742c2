#!/usr/bin/env python3
"""Writes cp_master_mirror_tt.toml: each band's pump current with and without the cp_master_mirror fault.

usage: cp_master_mirror_case.py RUN FAULTED_CP

RUN is the folder of a model bench run at tt (header.spice, cells.spice and command.log), and
FAULTED_CP the cp netlist built in a copy of the project with tests/faults/cp_master_mirror.patch
applied (make build/netlist/cp.spice). The cp deck runs at each band's pump code and lock voltage
from the run's log, once with the run's cells and once with their cp replaced by the faulted one.
Run it with SPICE_USERINIT_DIR set as signoff set it for the bench run, so that ngspice reads
the decks as the bench did.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

BAND = re.compile(r"^band (\S+) GHz: .*lock ([0-9.]+) V, Kvco ([0-9.]+) MHz/V, pump code (\d+), Icp ([0-9.]+) uA"
                  r".*, C2 ([0-9.]+) pF,", re.MULTILINE)
FILTER = re.compile(r"^filter: R1 ([0-9.]+) kohm, C1 ([0-9.]+) pF", re.MULTILINE)
DELAY = re.compile(r"^loop delay: ([0-9.]+) ns", re.MULTILINE)


def subckt(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"no subckt {name}")
    return match


def faulted_cells(cells, faulted_cp, folder):
    text = cells.read_text()
    found = subckt(text, "cp")
    path = folder / "cells_cp_master_mirror.spice"
    path.write_text(text[:found.start()] + subckt(faulted_cp.read_text(), "cp").group(0) + text[found.end():])
    return path


def main(run, faulted_cp):
    run, faulted_cp = Path(run).resolve(), Path(faulted_cp).resolve()
    log = (run / "command.log").read_text()
    bands = BAND.findall(log)
    r1, c1 = FILTER.search(log).groups()
    delay = DELAY.search(log).group(1)
    if len(bands) != 3:
        raise ValueError(f"{run / 'command.log'} holds {len(bands)} bands, not three")

    folder = run / "cp_master_mirror"
    folder.mkdir(exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = str(run / "header.spice")
    netlists = {"icp_ua": run / "cells.spice", "icp_fault_ua": faulted_cells(run / "cells.spice", faulted_cp, folder)}
    lines = ["# written by tests/cases/cp_master_mirror_case.py from a model bench run at tt",
             f"r1_kohm = {r1}", f"c1_pf = {c1}", f"delay_ns = {delay}", ""]
    for target, lock, kvco, code, icp, c2 in bands:
        lines += ["[[band]]", f"target_ghz = {target}", f"lock_v = {lock}", f"kvco_mhz_per_v = {kvco}",
                  f"pump_code = {code}", f"c2_pf = {c2}"]
        for name, netlist in netlists.items():
            os.environ["SIGNOFF_NETLIST"] = str(netlist)
            current = blocks.pump_current(folder / name, int(code), float(lock))[0] * 1e6
            lines.append(f"{name} = {current:.2f}")
        lines.append("")
    (Path(__file__).parent / "cp_master_mirror_tt.toml").write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    main(*sys.argv[1:])
