#!/usr/bin/env python3
# Sequencer bench and reset test in Icarus

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from logic_results import BENCH_TESTS, ResultError, bench_failures, reset_unknowns  # noqa: E402

RTL = ROOT / "rtl" / "sequencer.sv"


def stop(text):
    print(f"logic: {text}", file=sys.stderr)
    sys.exit(1)


def run_bench(work):
    from cocotb_tools.runner import get_runner

    record = work / "bench_records.jsonl"
    record.unlink(missing_ok=True)
    results = work / "bench_results.xml"
    results.unlink(missing_ok=True)
    log = work / "bench.log"

    print("logic: building the cocotb bench", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="sequencer", build_dir=work / "cocotb",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")

    print("logic: running the cocotb bench", flush=True)
    try:
        runner.test(test_module="sequencer_bench", hdl_toplevel="sequencer", test_dir=ROOT / "tb",
                    build_dir=work / "cocotb", results_xml=str(results), seed=1,
                    extra_env={"LOGIC_RECORD": str(record), "PYTHONPATH": str(ROOT / "tb")},
                    log_file=log)
    except SystemExit as error:
        stop(f"cocotb stopped with {error.code}; see {log}")
    if not results.is_file() or not record.is_file():
        stop(f"the bench left no results; see {log}")
    failures = bench_failures(record.read_text(), results.read_text(), BENCH_TESTS)
    print(f"logic: bench finished with {failures} failures over {len(BENCH_TESTS)} tests", flush=True)
    return failures


def run_reset_test(work):
    image = work / "reset_tb.vvp"
    log = work / "reset.log"
    print("logic: running the reset test", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "tb" / "reset_tb.sv"), str(RTL)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        stop(f"vvp exited with {result.returncode}; see {log}")
    return reset_unknowns(result.stdout)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} is missing")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        failures = run_bench(work)
        unknown = run_reset_test(work)
    except (ResultError, subprocess.CalledProcessError, ImportError) as error:
        stop(str(error))

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
