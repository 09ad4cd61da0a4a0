import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("tb/trim_reset_tb.sv", "rtl/trim_engine.sv")
FIGURES = ("samples", "code_steps", "unknown_outputs")
MIN_CODE_STEPS = 2                        # the stretch must reach the search's second code


class ResetError(Exception):
    pass


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = int(match.group(2))
        except ValueError:
            raise ResetError(f"garbled line {line!r}") from None
    if "trim_reset finished" not in text:
        raise ResetError("the simulation did not finish")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ResetError("missing figures " + ", ".join(missing))
    if figures["samples"] <= 0:
        raise ResetError("no sample was taken")
    if figures["code_steps"] < MIN_CODE_STEPS:
        raise ResetError(f"the search took {figures['code_steps']} code steps, short of {MIN_CODE_STEPS}")
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description="Reset test of the trim engine in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/trim_reset"))
    options = parser.parse_args(arguments)
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ResetError(f"{tool} is not installed")
        compiled = out / "trim_reset.vvp"
        command = ["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / source) for source in SOURCES]
        build = subprocess.run(command, capture_output=True, text=True)
        (out / "build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise ResetError(f"iverilog failed, see {out / 'build.log'}")
        run = subprocess.run(["vvp", "-n", str(compiled)], cwd=out, capture_output=True, text=True)
        (out / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ResetError(f"vvp exited with status {run.returncode}, see {out / 'run.log'}")
        figures = parse(run.stdout)
    except ResetError as error:
        print(f"trim_reset: {error}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
