#!/usr/bin/env python3
"""sailclock logic bench."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RUN_SECONDS = 600
BENCHES = (
    ("logic_tb", ("benches/logic/logic_tb.sv", "model/sailclock_model.sv", "rtl/sailclock_cal.sv"), "failures"),
    ("reset_tb", ("benches/logic/reset_tb.sv", "rtl/sailclock_cal.sv"), "unknown_outputs"),
)


class BenchError(Exception):
    pass


def log(text):
    print(f"logic: {text}", flush=True)


def first_line(text, fallback):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[0][:200] if lines else fallback


def compile_bench(folder, kit, top, sources):
    log(f"compiling {top}")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{ROOT / 'model'}", "-s", top,
               "-o", str(folder / f"{top}.vvp"), *[str(ROOT / source) for source in sources],
               str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        message = first_line("\n".join(errors) or done.stderr, "no message")
        raise BenchError(f"iverilog failed on {top}: {message} (see {folder / (top + '_compile.log')})")


def run_bench(folder, top, figure):
    """Run one testbench, echo its lines, and return its figure."""
    log(f"running {top}")
    began = time.monotonic()
    try:
        done = subprocess.run(["vvp", "-n", str(folder / f"{top}.vvp")], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} was still running after {RUN_SECONDS} s") from None
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)

    # Echo all but the figure, which is printed once at the end
    named = []
    for line in done.stdout.splitlines():
        if line.startswith(figure):
            named.append(line)
        else:
            print(line, flush=True)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with status {done.returncode} on {top}: {first_line(done.stderr, 'no message')}")
    if not any("$finish called" in line for line in (done.stdout + done.stderr).splitlines()):
        raise BenchError(f"{top} ended without reaching $finish; see {folder / (top + '.log')}")
    if len(named) != 1:
        raise BenchError(f"{top} printed {len(named)} lines for {figure}, expected exactly one")
    match = re.fullmatch(rf"{figure} = (\d+)", named[0].strip())
    if not match:
        raise BenchError(f"{top} printed a garbled {figure} line: {named[0][:80]!r}")
    log(f"{top} took {time.monotonic() - began:.1f} s")
    return int(match[1])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / KIT_VERILOG
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (kit / name).is_file():
            raise BenchError(f"the kit's {name} is missing under {kit}")

    figures = {}
    for top, sources, figure in BENCHES:
        compile_bench(folder, kit, top, sources)
        figures[figure] = run_bench(folder, top, figure)

    for figure, value in figures.items():
        print(f"{figure} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
