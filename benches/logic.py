#!/usr/bin/env python3
"""The sequencer's self-checking bench and reset test in Icarus."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
DESIGN = LOGIC / "sequencer.sv"
BENCHES = {
    "bench": (LOGIC / "sequencer_tb.sv", "checks", "failures"),
    "reset": (LOGIC / "sequencer_reset_tb.sv", "reset_samples", "unknown_outputs"),
}


class LogicError(Exception):
    pass


def simulate(name, sources, work):
    """Compile and run one testbench, and return what it printed."""
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-o", str(program), *map(str, sources)], ["vvp", "-n", str(program)]]
    output = []
    for step in steps:
        try:
            done = subprocess.run(step, cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise LogicError(f"{step[0]} did not start: {error}")
        output.append(done.stdout + done.stderr)
        if done.returncode != 0:
            (work / f"{name}.log").write_text("".join(output))
            raise LogicError(f"{step[0]} exited with {done.returncode} for {name}; see {work / name}.log")
    (work / f"{name}.log").write_text("".join(output))
    return output[-1]


def count(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise LogicError(f"'{name} = N' was printed {len(found)} times, expected once")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name} is '{found[0]}', no count")
    return int(found[0])


def run(work, design=DESIGN):
    figures = {}
    for name, (bench, total, failed) in BENCHES.items():
        text = simulate(name, [design, bench], work)
        samples = count(text, total)
        if samples == 0:
            raise LogicError(f"the {name} testbench made no checks")
        figures[total] = samples
        figures[failed] = count(text, failed)
        for line in text.splitlines():
            if line.startswith("miss"):
                print(f"  {name}: {line}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="simulation folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()
    work = (arguments.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(work)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in ("checks", "failures", "reset_samples", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
