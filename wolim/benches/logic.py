"""Logic bench: every cocotb case of tests/logic on lane_logic in Icarus."""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "logic"
MODULES = ("cases_training", "cases_bringup", "cases_loop", "cases_scan", "cases_basic")
TOP = "lane_bench"
JOBS = 2


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise FileNotFoundError(f"no RTL under {RTL}")
    return found + [CASES / "lane_bench.sv"]


def build(folder):
    get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim", always=True,
                 timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")


def run_module(folder, module, testcase=None, extra=None, test_dir=CASES):
    environment = {"LOGIC_RESULTS": str(folder / "results")}
    environment.update(extra or {})
    # a runner of its own for each module, because the cases run side by side
    get_runner("icarus").test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                              timescale=("1ns", "1ps"), build_dir=folder / "sim", test_dir=test_dir,
                results_xml=str(folder / f"{module}.xml"), extra_env=environment, testcase=testcase,
                log_file=folder / f"{module}.log", seed=1)
    return folder / f"{module}.xml"


def case_names(xml_path):
    import xml.etree.ElementTree as ElementTree
    names = []
    tree = ElementTree.parse(xml_path)
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        names.append((case.get("name"), failed))
    return names


def collect(folder, modules):
    failures = 0
    cases = 0
    failing = []
    for module in modules:
        xml_path = folder / f"{module}.xml"
        if not xml_path.exists():
            raise RuntimeError(f"{module} left no results")
        for name, failed in case_names(xml_path):
            cases += 1
            record = folder / "results" / f"{name}.json"
            if record.exists():
                checks = json.loads(record.read_text())["checks"]
                bad = [item for item in checks if not item["ok"]]
                failures += len(bad) or int(failed)
            else:
                # a case that crashed before its checks counts as one failure
                bad = []
                failures += 1
                failed = True
            if failed or bad:
                failing.append(name)
    return failures, cases, failing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    for old in (folder / "results").glob("*.json"):
        old.unlink()
    started = time.process_time()
    build(folder)
    with ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(lambda module: run_module(folder, module), MODULES))
    failures, cases, failing = collect(folder, MODULES)
    for name in failing:
        print(f"failing case: {name}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    children = os.times()
    print(f"cpu seconds: {children.children_user + children.children_system + time.process_time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
