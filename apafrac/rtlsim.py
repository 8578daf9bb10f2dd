"""Icarus builds of the logic: self-checking testbenches and images for d_cosim."""
import argparse
import subprocess
from pathlib import Path

from apafrac import mash

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl"
FRAGMENT = ROOT / "benches" / "loop_logic.inc"
DEFAULT_FRAC = 10066330  # 0.6 * 2^24, the parameter default in loop_logic.sv
DEFAULT_NINT = 24
LOOP_LOGIC = [ROOT / "benches" / "loop_logic.sv", RTL / "mash111.sv", RTL / "lock_detect.sv"]


class RtlError(RuntimeError):
    pass


def compile_image(sources, top, out, parameters=None, timeout=120):
    """Compile sources with top as the only root; any warning counts as a failure."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise RtlError(f"source missing: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)]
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


def _lower_case(path):
    # ngspice folds every .model and .param string to lower case, paths included
    if str(path) != str(path).lower():
        raise RtlError(f"{path}: ngspice lower-cases this path, use a folder without capitals")


def build(name, folder=BUILD, top=None, parameters=None):
    """Build the d_cosim image of module `name` as folder/name.vvp and return its path.

    Without `top`, name must be loop_logic, built from the RTL with FRAC and NINT
    optionally overridden; a loop_logic.param line for decks is written beside it.
    With `top`, that one file holds module `name`.
    """
    folder = Path(folder).resolve()
    image = folder / f"{name}.vvp"
    _lower_case(image)
    parameters = dict(parameters or {})

    if top is not None:
        return compile_image([Path(top)], name, image, parameters)
    if name != "loop_logic":
        raise RtlError(f"no sources known for '{name}', pass top")

    if parameters:
        unknown = set(parameters) - {"FRAC", "NINT"}
        if unknown:
            raise RtlError(f"loop_logic has no parameter {', '.join(sorted(unknown))}")
        try:
            frac, nint = mash.check(parameters.get("FRAC", DEFAULT_FRAC),
                                    parameters.get("NINT", DEFAULT_NINT))
        except ValueError as error:
            raise RtlError(str(error)) from error
        parameters = {"FRAC": frac, "NINT": nint}
    compile_image(LOOP_LOGIC, "loop_logic", image, parameters)
    (folder / "loop_logic.param").write_text(param_line(image))
    return image


def param_line(image):
    return f'.param loop_logic_vvp="{Path(image).resolve()}"\n'


def include(image):
    """The loop_logic fragment with its image path, ready to paste into a deck."""
    image = Path(image).resolve()
    _lower_case(image)

    # a d_cosim image that will not open leaves ngspice running with dead logic, or hung
    if not image.is_file():
        raise RtlError(f"d_cosim image missing: {image}")
    if not FRAGMENT.is_file():
        raise RtlError(f"fragment missing: {FRAGMENT}")
    return "* LOOP LOGIC IN D_COSIM\n" + param_line(image) + FRAGMENT.read_text()


def main():
    parser = argparse.ArgumentParser(description="Build the loop_logic image for d_cosim.")
    parser.add_argument("--out", default=str(BUILD), help="build folder, without capitals")
    parser.add_argument("--frac", type=int, default=None, help="FRAC register, 0..2^24-1")
    parser.add_argument("--nint", type=int, default=None, help="NINT register, 16..31")
    args = parser.parse_args()
    parameters = {}
    if args.frac is not None:
        parameters["FRAC"] = args.frac
    if args.nint is not None:
        parameters["NINT"] = args.nint
    try:
        image = build("loop_logic", args.out, parameters=parameters)
    except (RtlError, subprocess.TimeoutExpired) as error:
        raise SystemExit(str(error))
    print(image)
    print(image.with_name("loop_logic.param"))


if __name__ == "__main__":
    main()
