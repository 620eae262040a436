#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "limnand_bist.sv"
RIG = [RTL, HERE / "limnand_macro_model.sv", HERE / "bist_rig.sv"]
END_MARK = "end of run"
PASS_CYCLES = 2305

# mode: sources, top module, figure
BENCHES = {
    "bench": (RIG + [HERE / "tb_bist.sv"], "tb_bist", "failures"),
    "reset": ([RTL, HERE / "tb_reset.sv"], "tb_reset", "unknowns"),
}
WINDOW_BENCH = (RIG + [HERE / "tb_window.sv"], "tb_window")

WINDOW_LINE = re.compile(
    r"window low=(?P<low>\d+) high=(?P<high>\d+) code=(?P<code>\d+) clipped=(?P<clipped>[01]) "
    r"hole=(?P<hole>[01]) none=(?P<none>[01]) done=(?P<done>[01]) cycles=(?P<cycles>\d+) "
    r"hold=(?P<hold>\d+) unsettled=(?P<unsettled>\d+) coverage=(?P<coverage>\d+) takeover=(?P<takeover>[01])")


class BenchError(Exception):
    pass


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# COMPILE AND RUN
def compile_bench(sources, top, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(output).is_file():
        raise BenchError(f"iverilog failed on {top} (exit {result.returncode})\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(result.stderr.rstrip(), file=sys.stderr)


def simulate(compiled, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(compiled)] + list(plusargs), capture_output=True, text=True)
    if result.stderr.strip():
        print(result.stderr.rstrip(), file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode}")
    return result.stdout


def run_sources(sources, top, folder, plusargs=()):
    compiled = Path(folder) / f"{top}.vvp"
    if compiled.exists():
        compiled.unlink()
    compile_bench(sources, top, compiled)
    return simulate(compiled, plusargs)


# PARSING
def check_finished(text):
    lines = [line.strip() for line in text.splitlines()]
    if END_MARK not in lines:
        raise BenchError("the simulation did not finish")
    for line in lines:
        if re.match(r"(error|fatal|warning)\b", line, re.IGNORECASE):
            raise BenchError(f"the simulation reported: {line}")


def parse_figure(text, name):
    check_finished(text)
    found = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if len(found) != 1:
        raise BenchError(f"expected one {name} line, found {len(found)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not match:
        raise BenchError(f"garbled figure line: {found[0]}")
    return int(match.group(1))


def parse_window(text):
    check_finished(text)
    found = [line.strip() for line in text.splitlines() if line.strip().startswith("window")]
    if len(found) != 1:
        raise BenchError(f"expected one window line, found {len(found)}")
    match = WINDOW_LINE.fullmatch(found[0])
    if not match:
        raise BenchError(f"garbled window line: {found[0]}")
    result = {key: int(value) for key, value in match.groupdict().items()}
    if result["done"] != 1:
        raise BenchError("the BIST never raised done")
    if result["cycles"] != PASS_CYCLES:
        raise BenchError(f"the pass took {result['cycles']} cycles, not {PASS_CYCLES}")
    if result["hold"] or result["unsettled"]:
        raise BenchError(f"{result['hold']} hold violations and {result['unsettled']} accesses "
                         "before VREF settled")
    if result["coverage"]:
        raise BenchError(f"{result['coverage']} code and word pairs lack the checkerboard or the inverse, "
                         "written and read back")
    if not result["takeover"]:
        raise BenchError("the macro inputs did not return to the system after the pass")
    return ("bist low={low} high={high} code={code} clipped={clipped} hole={hole} none={none}"
            .format(**result))


def parse_mask(text):
    try:
        mask = int(text, 16)
    except ValueError:
        raise BenchError(f"pass mask {text!r} is not hexadecimal") from None
    if not 0 <= mask < 1 << 32:
        raise BenchError(f"pass mask {text} is wider than 32 bits")
    return mask


# MODES
def run_figure(mode, folder):
    sources, top, name = BENCHES[mode]
    text = run_sources(sources, top, folder)
    try:
        value = parse_figure(text, name)
    except BenchError:
        print(text.rstrip(), file=sys.stderr)
        raise
    for line in text.splitlines():
        if line.strip() == END_MARK or line.strip().startswith(name):
            continue
        if " = " in line or line.lower().startswith("error") or "$finish called" in line:
            print(line, file=sys.stderr)
        else:
            print(line)
    return f"{name} = {value}"


def run_window(mask, folder):
    sources, top = WINDOW_BENCH
    scratch = tempfile.mkdtemp(prefix="window_", dir=folder)
    try:
        text = run_sources(sources, top, scratch, [f"+mask={mask:08x}"])
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return parse_window(text)


def main(argv):
    if len(argv) == 2 and argv[1] in BENCHES:
        mode = argv[1]
    elif len(argv) == 3 and argv[1] == "window":
        mode = "window"
    else:
        print("usage: run.py bench | reset | window PASSMASK", file=sys.stderr)
        return 2

    try:
        folder = work_dir()
        if mode == "window":
            line = run_window(parse_mask(argv[2]), folder)
        else:
            line = run_figure(mode, folder)
    except (BenchError, OSError) as error:
        print(f"run.py {mode}: {error}", file=sys.stderr)
        return 1

    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
