import json
import math
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl"
PLL_LOGIC = [RTL / f"{name}.sv" for name in ("pll_logic", "regs", "sequencer", "pump_trim",
                                             "band_counter", "lor_detect", "lock_detect", "mash111")]
TRIM_TABLE = RTL / "trim_table.svh"
RESET_BENCH = ROOT / "tests" / "rtl" / "pll_reset_tb.sv"

# Icarus 13 has no unpacked array parameters, so its builds read the trim table as
# initialised variables; Verilator and synthesis read the header unchanged.
_ARRAY_PARAMETER = re.compile(r"^(\s*)localparam\s+(logic\s*\[[^\]]+\]\s*\w+\s*\[[^\]]+\]\s*=)",
                              re.MULTILINE)


class RtlError(RuntimeError):
    pass


def icarus_table(folder, table=None):
    """Write the trim table as Icarus reads it into folder/icarus and return that folder."""
    table = Path(table or TRIM_TABLE)
    if not table.is_file():
        raise RtlError(f"trim table missing: {table}")
    text = table.read_text()
    converted, count = _ARRAY_PARAMETER.subn(r"\1\2", text)
    if count == 0:
        raise RtlError(f"{table}: no table array found")
    include = Path(folder) / "icarus"
    include.mkdir(parents=True, exist_ok=True)
    (include / "trim_table.svh").write_text(converted)
    return include


def compile_image(sources, top, out, parameters=None, timeout=120, table=None):
    """Compile sources with top as the only root; any warning counts as a failure.

    A build that includes pump_trim reads the trim table from `table`, by default TRIM_TABLE.
    """
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise RtlError(f"source missing: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)]
    if any(Path(s).name == "pump_trim.sv" for s in sources):
        command.append(f"-I{icarus_table(out.parent, table)}")
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(s) for s in sources]
    if out.exists():
        out.unlink()
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    log = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or log or not out.is_file():
        raise RtlError(f"iverilog failed for {top} (exit {done.returncode}):\n{log}")
    return out


def run(image, plusargs=(), cwd=None, timeout=300):
    """Run a self-checking testbench; it must finish with a line that reads PASS."""
    command = ["vvp", "-n", str(image)] + list(plusargs)
    done = subprocess.run(command, capture_output=True, text=True, cwd=cwd, timeout=timeout)
    log = done.stdout + done.stderr
    lines = [line.strip() for line in log.splitlines()]
    failed = [line for line in lines if line.startswith(("FAIL", "ERROR", "FATAL"))]
    if done.returncode != 0 or failed or "PASS" not in lines:
        tail = "\n".join(failed[:10] or lines[-10:])
        raise RtlError(f"{Path(image).name} failed (exit {done.returncode}):\n{tail}")
    return log


def unknown_count(log):
    """Unknown outputs that the reset testbench counted; a log without the count raises."""
    found = re.findall(r"^UNKNOWNS (\d+) of (\d+) checks$", log, re.MULTILINE)
    if len(found) != 1:
        raise RtlError("reset testbench printed no single UNKNOWNS line")
    unknowns, checks = (int(v) for v in found[0])
    if checks == 0:
        raise RtlError("reset testbench made no check")
    return unknowns


def reset_unknowns(folder, table=None, timeout=300):
    """Run pll_logic from reset in Icarus and return how many output checks were unknown.

    The count is returned whether or not the testbench passed; a build or run that fails
    in any other way raises.
    """
    image = compile_image(PLL_LOGIC + [RESET_BENCH], "pll_reset_tb",
                          Path(folder) / "pll_reset_tb.vvp", table=table)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    (Path(folder) / "pll_reset_tb.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(ERROR|FATAL)", log, re.MULTILINE):
        raise RtlError(f"reset testbench crashed (exit {done.returncode}):\n{log[-2000:]}")
    return unknown_count(log)


def bench_results(path):
    """(cases, failures, names of the failed cases) from a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"results missing: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RtlError(f"{path}: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise RtlError(f"{path}: no test case")
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), len(failed), failed


def lor_close_us(path, cases):
    """Worst time (us) from the last ref edge to lock low and gate closed over `cases`.

    Each case must have written one finite figure to the results file, a JSON line a case.
    """
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"case figures missing: {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = json.loads(line)
        except json.JSONDecodeError as error:
            raise RtlError(f"{path}:{number}: {error}") from error
        if "lor_close_s" in row:
            figures[row.get("case")] = row["lor_close_s"]
    worst = []
    for case in cases:
        value = figures.get(case)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RtlError(f"{path}: no loss-of-reference figure for {case}")
        worst.append(value * 1e6)
    if not worst:
        raise RtlError("no loss-of-reference case given")
    return max(worst)


def case_misses(path, cases):
    """The failures each of `cases` wrote to the results file, as {case: [reason, ...]}.

    Every case named must have written its failures list; an empty list is a pass.
    """
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"case figures missing: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = json.loads(line)
        except json.JSONDecodeError as error:
            raise RtlError(f"{path}:{number}: {error}") from error
        if row.get("case") in cases:
            failures = row.get("failures")
            if not isinstance(failures, list) or not all(isinstance(item, str) for item in failures):
                raise RtlError(f"{path}:{number}: failures of {row.get('case')} garbled")
            found[row["case"]] = failures
    missing = [case for case in cases if case not in found]
    if missing:
        raise RtlError(f"{path}: no failures written for {', '.join(missing)}")
    return found
