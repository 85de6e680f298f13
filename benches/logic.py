# ----------------------------------------------------------------------
# logic.py  Tuning logic testbench and reset tests
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "logic/lavbiq_tune.sv"
TESTBENCH = ROOT / "logic/lavbiq_tune_tb.sv"
RESET_TEST = ROOT / "logic/lavbiq_tune_reset_tb.sv"
COUNT = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
LIMIT = 600


class BenchError(RuntimeError):
    """A testbench that did not build, run or report."""


def counts(text, names):
    """The named counts of a testbench's output, each once and whole."""
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is reported twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the testbench output")
    return found


def run(command, log):
    """Runs one tool, keeps its output in log and returns it."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return result.stdout


def figures(design, work):
    """Builds and runs both testbenches on design, in work."""
    work.mkdir(parents=True, exist_ok=True)

    # Build
    bench = work / "lavbiq_tune_tb.vvp"
    reset = work / "lavbiq_tune_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", bench, TESTBENCH, design], work / "iverilog_tb.log")
    run(["iverilog", "-g2012", "-o", reset, RESET_TEST, design], work / "iverilog_reset.log")

    # Runs
    main_counts = counts(run(["vvp", "-n", bench], work / "tb.log"), ["calibrations", "failures", "unknowns"])
    clocked = counts(run(["vvp", "-n", reset], work / "reset_clocked.log"), ["failures", "unknowns"])
    still = counts(run(["vvp", "-n", reset, "+still"], work / "reset_still.log"), ["failures", "unknowns"])

    return {"calibrations": main_counts["calibrations"],
            "failures": main_counts["failures"] + clocked["failures"] + still["failures"],
            "unknowns": main_counts["unknowns"],
            "reset_unknowns_clocked": clocked["unknowns"],
            "reset_unknowns_still": still["unknowns"]}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench"))
    for name, value in figures(DESIGN, work).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
