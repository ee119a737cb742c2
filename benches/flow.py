#!/usr/bin/env python3
"""Flow bench: the OpenROAD flow of odilc_ctrl from its RTL, then the figures of its reports."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    # from scratch every time: the flow's make would keep stages whose inputs it does not track
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    with open(work.parent / "flow.log", "w") as log:
        subprocess.run(["tclsh", str(ROOT / "flow" / "flow.tcl"), str(work)], check=True,
                       stdout=log, stderr=subprocess.STDOUT)

    base = Path("sky130hd") / "odilc_ctrl" / "base"
    report = subprocess.run(["tclsh", str(ROOT / "flow" / "report.tcl"), str(work / "reports" / base),
                             str(work / "logs" / base)], capture_output=True, text=True)
    sys.stderr.write(report.stderr)
    if report.returncode != 0:
        sys.exit(report.returncode)
    print(report.stdout, end="")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
