import os
import re
import subprocess
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "apafrac.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

BLOCKS = ["bias", "pfd", "pump", "loop_filter", "vco_tank", "vco_amp", "coil",
          "div2_quad", "cml2cmos", "mmd_cml23", "mmd_tspc23", "out_gate"]
LEVELS = ["mmd", "pll_loop", "pll_core"]

OUTPUT = re.compile(r"^[ \t]*(?:wrdata|write)[ \t]+(\S+)", re.M | re.I)
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimError(RuntimeError):
    pass


def corners():
    if not LIMITS.is_file():
        raise SimError(f"limits file missing: {LIMITS}")
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in table["corner"]}


# CROSSINGS
# Corners that the specification's ranges allow beyond the three sign-off corners. They are run
# once by make crossings and never by the sign-off.
CROSSINGS = {
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40,
                "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot_low": {"name": "ff_hot_low", "process": "ff", "vdd": 1.14, "temp": 125,
                   "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ss_passive_bcs": {"name": "ss_passive_bcs", "process": "ss", "vdd": 1.14, "temp": 125,
                       "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_passive_wcs": {"name": "ff_passive_wcs", "process": "ff", "vdd": 1.26, "temp": -40,
                       "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}


def corner(name):
    table = corners()
    if name in table:
        return table[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise SimError(f"unknown corner '{name}', expected one of {sorted(table) + sorted(CROSSINGS)}")


# BENCH ARGUMENTS
def check_kit(kit=KIT):
    """The kit's folder and the files that every deck loads from it."""
    kit = Path(kit)
    if not kit.is_dir():
        raise SimError(f"kit {kit.name} not found under {kit.parent} (PDK_ROOT must name the "
                       f"folder that holds it)")
    needed = [kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
              kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi",
              kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"]
    missing = [path for path in needed if not path.is_file()]
    if missing:
        raise SimError(f"kit {kit} lacks {missing[0].relative_to(kit)}")
    return kit


def run_folder(path):
    """The run folder, made if need be and written to once."""
    folder = Path(path).resolve()
    if folder.exists() and not folder.is_dir():
        raise SimError(f"run folder {folder} is a file, not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except (FileExistsError, NotADirectoryError):
        raise SimError(f"run folder {folder} cannot be made: a file stands in its path") from None
    except OSError as error:
        raise SimError(f"run folder {folder} cannot be made: {error.strerror}") from None
    try:
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".probe"):
            pass
    except OSError as error:
        raise SimError(f"run folder {folder} is not writable: {error.strerror}") from None
    return folder


def cpu_seconds():
    """CPU seconds of this process and of every process it has waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def bench_arguments(parser, bench, corners=True, kit=True):
    """Parse --corner and --run, which default to SIGNOFF_CORNER and SIGNOFF_DIR, and check
    the corner, the kit and the run folder before any deck runs.

    The run folder is used as given; without --run or SIGNOFF_DIR it is build/run/BENCH/CORNER
    (build/run/BENCH without corners). A bad input ends the bench with a one-line message.
    """
    if corners:
        parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                            help="corner (default $SIGNOFF_CORNER, else tt)")
    default = ROOT / "build" / "run" / bench
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"run folder (default $SIGNOFF_DIR, else {default.relative_to(ROOT)}"
                             + ("/CORNER)" if corners else ")"))
    args = parser.parse_args()
    try:
        if corners:
            corner(args.corner)
            default = default / args.corner
        if kit:
            check_kit()
        args.run = run_folder(args.run or default)
    except SimError as error:
        raise SystemExit(f"{bench} bench: {error}") from None
    return args


def header(name):
    """Model and temperature lines of a corner, as signoff writes them."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER", name) == name:
        return Path(given).read_text()
    spec = corner(name)
    process = spec.get("process", "tt")
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(spec.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(spec.get("cap"), "cap_typ")
    hbt = {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}.get(spec.get("hbt"), "hbt_typ")
    lines = [f"* {name}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib {res}",
             f".lib {MODELS}/cornerCAP.lib {cap}",
             f".lib {MODELS}/cornerHBT.lib {hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".temp {spec['temp']}",
             f".param vdd={spec['vdd']}"]
    return "\n".join(lines) + "\n"


def netlist(blocks=None):
    """Block subcircuits: signoff's netlist when given, else the project's files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    names = BLOCKS if blocks is None else blocks
    text = []
    for block in names:
        path = ROOT / "circuits" / f"{block}.spice"
        if not path.is_file():
            raise SimError(f"block netlist missing: {path}")
        text.append(path.read_text())
    return "\n".join(text)


def levels(names=LEVELS):
    return "".join(f".include {ROOT / 'circuits' / (n + '.spice')}\n" for n in names)


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {OSDI / (name + '.osdi')}")
    text = "\n".join(lines) + "\n"
    path = Path(folder, ".spiceinit")
    if path.is_file() and path.read_text() == text:
        return
    # written whole by rename, so an ngspice starting in the same folder never reads half a file
    partial = path.with_name(f".spiceinit.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)


# A deck that pauses runs PAUSE_LINES in its control section: ngspice marks the pause and
# waits until the bench has written the script it then sources, or until the bench is gone.
PAUSED = "paused"
PLACED = "placed.txt"
WAITER = "wait.sh"
PAUSE_LINES = f"shell sh {WAITER}\nsource {PLACED}\n"
# A steered deck runs STEER_LINES instead, which pause again after every script the bench
# places, until a script sets steering to 0.
STEER_LINES = f"let steering = 1\nwhile steering > 0\n{PAUSE_LINES}shell rm -f {PLACED}\nend\n"
STEER_END = "let steering = 0"
POLL = 0.5  # s between looks at a paused run
REAP_POLL = 0.05  # s between looks at a run with a time limit


def waiter(parent):
    return (f"touch {PAUSED}\n"
            f"while [ ! -e {PLACED} ]; do\n"
            f"    kill -0 {parent} 2>/dev/null || printf '*ng_script\\nquit\\n' > {PLACED}\n"
            "    sleep 0.2\n"
            "done\n")


def script(lines):
    """Text of a control script that a paused deck sources."""
    return "*ng_script\n" + "".join(line + "\n" for line in lines)


def place(folder, lines):
    # written whole by rename, so the waiting shell never sources half a script
    path = Path(folder, PLACED)
    partial = path.with_name(f"{PLACED}.{os.getpid()}")
    partial.write_text(script(lines))
    os.replace(partial, path)


def run(deck, folder, name="deck", timeout=None, reversal_limit=None, pause=None, steer=None):
    """Run one deck in batch mode in its own folder; return printed figures and the log.

    The Icarus shim of d_cosim cannot step back when ngspice rejects a time step, and says
    so as a time reversal. With reversal_limit (s) such reversals are counted and the largest
    is returned as the figure cosim_reversal_ps, provided none exceeds the limit.

    With pause, the deck runs PAUSE_LINES once: pause(folder) is called when ngspice has
    paused there and returns the control lines that it runs before it goes on.

    With steer, the deck runs STEER_LINES: steer(folder) is called at every pause and returns
    the control lines and whether they are the last, after which the deck goes on to its end.
    """
    check_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    # a failed rerun must not leave the last run's record beside its own log
    clear(folder, [f"{name}.log", f"{name}.out", f"{name}.err"] + OUTPUT.findall(deck))
    path = folder / f"{name}.sp"
    if pause is not None and steer is not None:
        raise SimError(f"{name}: a run is paused once or steered, not both")
    if pause is not None or steer is not None:
        needed = PAUSE_LINES if pause is not None else STEER_LINES
        if needed not in deck:
            raise SimError(f"{name}: a {'paused' if pause else 'steered'} run needs the "
                           f"{'pause' if pause else 'steering'} lines in its control section")
        for stale in (PAUSED, PLACED):
            (folder / stale).unlink(missing_ok=True)
        (folder / WAITER).write_text(waiter(os.getpid()))
    path.write_text(deck)
    out_path, err_path = folder / f"{name}.out", folder / f"{name}.err"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                   stderr=err, text=True)
        try:
            if pause is not None:
                _pause(process, folder, pause)
            if steer is not None:
                _steer(process, folder, steer)
            cpu = reap(process, timeout)
        except subprocess.TimeoutExpired as error:
            process.kill()
            process.wait()
            raise SimError(f"{name}: ngspice timed out after {timeout} s") from error
        except BaseException:
            if process.poll() is None:
                process.kill()
                process.wait()
            raise
    log = out_path.read_text() + err_path.read_text()
    out_path.unlink()
    err_path.unlink()
    (folder / f"{name}.log").write_text(log)
    reversals = [float(a) - float(b) for a, b in REVERSAL.findall(log)]
    bad = errors(log, deck.partition("\n")[0], reversal_limit is not None)
    if process.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or log.splitlines()[-10:])
        raise SimError(f"{name}: ngspice failed (exit {process.returncode}) in {folder}:\n{tail}")
    found = figures(log)
    found["deck_cpu_s"] = cpu
    if reversal_limit is not None:
        worst = max(reversals, default=0.0)
        if worst > reversal_limit:
            raise SimError(f"{name}: d_cosim time reversal of {worst * 1e12:.1f} ps exceeds "
                           f"{reversal_limit * 1e12:.1f} ps")
        found["cosim_reversals"] = float(len(reversals))
        found["cosim_reversal_ps"] = worst * 1e12
    return found, log


def reap(process, timeout=None):
    """Wait for the process and return its CPU seconds, user and system, with those of the
    children it waited for.

    ngspice's own rusage lines give wall-clock seconds, so a run's CPU is taken from the
    kernel's record of that process alone, which a bench's other threads do not share.
    """
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if timeout is None else os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(REAP_POLL)


def running(process):
    # looks without reaping, so reap() still finds the process's CPU
    return os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is None


def _pause(process, folder, pause):
    marker = folder / PAUSED
    while running(process) and not marker.exists():
        time.sleep(POLL)
    if not running(process):
        return  # it ended before its pause; the log says why
    lines = pause(folder)
    clear(folder, OUTPUT.findall("\n".join(lines)))
    place(folder, lines)


def _steer(process, folder, steer):
    marker = folder / PAUSED
    while True:
        while running(process) and not marker.exists():
            time.sleep(REAP_POLL)
        if not running(process):
            return  # it ended at no pause; the log says why
        marker.unlink()
        lines, last = steer(folder)
        if last:
            lines = list(lines) + [STEER_END]
        clear(folder, OUTPUT.findall("\n".join(lines)))
        place(folder, lines)
        if last:
            return


def clear(folder, names):
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


def errors(log, title, reversals_allowed=False):
    # ngspice echoes the title alone and as "Circuit: title"; only those exact echoes pass
    echoes = {title.strip().lower(), "circuit: " + title.strip().lower()}
    return [line for line in log.splitlines()
            if re.search(r"\berror\b|could not find|singular matrix|timestep too small|"
                         r"mismatched xspice|unable to open", line, re.I)
            and "ngspice-" not in line and line.strip().lower() not in echoes
            and not (reversals_allowed and REVERSAL.search(line))]


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Run a hand-written deck at a corner.")
    parser.add_argument("deck", help="deck body: a title line, then stimulus and analyses")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default=None, help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--blocks", default=None, help="comma-separated blocks to include")
    args = parser.parse_args()
    body = Path(args.deck).read_text()
    title, _, rest = body.partition("\n")
    blocks = [b for b in args.blocks.split(",") if b] if args.blocks is not None else None
    deck = (title + "\n" + header(args.corner) + f".include {STDCELL}\n"
            + netlist(blocks) + "\n" + rest)
    folder = args.run or ROOT / "build" / "run" / Path(args.deck).stem / args.corner
    try:
        found, _ = run(deck, folder, Path(args.deck).stem)
    except SimError as error:
        raise SystemExit(str(error))
    for key, value in found.items():
        print(f"{key} = {value:g}")


if __name__ == "__main__":
    main()


def own_supply(text, instance, node, error=SimError, cell=None):
    """text with the one top-level instance of that name moved from vdd onto node; the
    instance's vdd port must come before vss and its cell name, which must be cell if given."""
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            if (len(words) < 4 or words[-3].lower() != "vdd"
                    or (cell is not None and words[-1].lower() != cell)):
                raise error(f"{instance} has no vdd port before vss and its cell name")
            words[-3] = node
            line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved != 1:
        raise error(f"the netlist holds {moved} instances of {instance}, not one")
    return "\n".join(lines) + "\n"
