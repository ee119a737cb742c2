#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the cocotb cases of odilc_ctrl around the plant model."""

import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"

# window sizes (log2 of logic cycles) and the parked settling wait of each build; "real" is the design's own
BUILDS = {
    "real":  {"SEARCH_LOG2": 12, "TRIM_LOG2": 17, "LOCK_LOG2": 14, "SETTLE_CYCLES": 3072},
    "short": {"SEARCH_LOG2": 12, "TRIM_LOG2": 15, "LOCK_LOG2": 12, "SETTLE_CYCLES": 3072},
    "quick": {"SEARCH_LOG2": 10, "TRIM_LOG2": 13, "LOCK_LOG2": 10, "SETTLE_CYCLES": 3072},
}


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the reset test printed {name} {len(found)} times")
    return int(found[0])


def reset_test(folder):
    """Compiles and runs tb/odilc_reset_tb.sv; returns (checks, unknown output bits)."""
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "odilc_reset_tb",
                    *map(str, RTL), str(ROOT / "tb" / "odilc_reset_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    return figure(run.stdout, "reset_checks"), figure(run.stdout, "unknown_outputs")


def run_build(folder, build, cases):
    from cocotb.runner import get_runner

    parameters = BUILDS[build]
    build_dir = folder / f"sim_{build}"
    build_dir.mkdir(parents=True, exist_ok=True)
    case_file = build_dir / "cases.json"
    result_file = build_dir / "results.json"
    case_file.write_text(json.dumps(cases))
    result_file.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(verilog_sources=[*RTL, ROOT / "tb" / "odilc_tb.sv"], hdl_toplevel="odilc_tb",
                 parameters=parameters, build_dir=build_dir, timescale=("1ns", "1fs"), always=True,
                 log_file=build_dir / "build.log")
    environment = {f"ODILC_{name}": str(value) for name, value in parameters.items()}
    environment.update(ODILC_CASES=str(case_file), ODILC_RESULTS=str(result_file),
                       COCOTB_REDUCED_LOG_FMT="1")
    runner.test(test_module="test_odilc", hdl_toplevel="odilc_tb", build_dir=build_dir, test_dir=build_dir,
                extra_env=environment, seed=1, log_file=build_dir / "sim.log")
    if not result_file.exists():
        raise RuntimeError(f"build {build}: the cases wrote no results (see {build_dir / 'sim.log'})")
    results = json.loads(result_file.read_text())
    if [r["name"] for r in results] != [c["name"] for c in cases]:
        raise RuntimeError(f"build {build}: results do not match the cases")
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with CASES.open("rb") as handle:
        cases = tomllib.load(handle)["case"]
    unknown_builds = {case["build"] for case in cases} - set(BUILDS)
    if unknown_builds:
        raise RuntimeError(f"cases name unknown builds {sorted(unknown_builds)}")

    reset_checks, unknown = reset_test(folder)
    print(f"logic: reset test, {reset_checks} checks of every output")

    results = []
    for build in BUILDS:
        chosen = [case for case in cases if case["build"] == build]
        if chosen:
            results += run_build(folder, build, chosen)

    crashed = 0
    for result in results:
        status = "ran" if result["done"] else "crashed"
        crashed += not result["done"]
        print(f"logic: {result['name']}: {status}, {result['checks']} checks, {len(result['failures'])} failed"
              + (f", {result['record']}" if result.get("record") else ""))
        for failure in result["failures"]:
            print(f"logic:   {failure}")
    (folder / "logic_results.json").write_text(json.dumps(results, indent=1))

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"failures = {sum(len(r['failures']) for r in results)}")
    print(f"cases = {sum(1 for r in results if r['done'])}")
    print(f"checks = {sum(r['checks'] for r in results)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
