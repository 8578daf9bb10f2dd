import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from apafrac import spice  # noqa: E402

# shortest bench of each block, and the band range
BENCHES = {
    "startup": "bias, vco_tank, vco_amp, coil",
    "pump": "pfd, pump, loop_filter",
    "divider": "div2_quad, cml2cmos",
    "mmd": "mmd_cml23, mmd_tspc23",
    "gate": "out_gate",
    "vco": "vco_tank, vco_amp, coil, bias, pump",
}
# The vco bench runs only where the passives pull the bands against the transistors, because
# those two crossings set the ends of the band range.
ONLY_AT = {"vco": ("ss_passive_bcs", "ff_passive_wcs")}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    min: float | None = None
    max: float | None = None

    def judge(self, code, figures):
        """met or MISSED with the reason, for one run of the row's bench."""
        if code != 0:
            return "MISSED", "the bench failed"
        try:
            value = float(figures[self.figure])
        except (KeyError, ValueError):
            return "MISSED", f"no {self.figure}"
        if not math.isfinite(value):
            return "MISSED", f"{self.figure} = {value}"
        met = (self.min is None or value >= self.min) and (self.max is None or value <= self.max)
        limit = f">= {self.min}" if self.min is not None else f"<= {self.max}"
        return ("met" if met else "MISSED"), f"{self.figure} = {value:g}, limit {limit}"


ROWS = [
    Row("crossing_vco_low", "vco", "f_low_hold_ghz", max=6.0),
    Row("crossing_vco_high", "vco", "f_high_ghz", min=6.3),
]


def run(bench, corner, folder):
    command = [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--corner", corner,
               "--run", str(folder)]
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    reason = "" if done.returncode == 0 else (done.stderr.strip().splitlines() or ["no output"])[-1]
    return bench, corner, done.returncode, figures, reason


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    args = parser.parse_args()
    benches = args.bench or list(BENCHES)
    missing = [b for b in benches if not (ROOT / "benches" / f"{b}.py").is_file()]
    if missing:
        print(f"no bench script for {', '.join(missing)}", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda case: run(*case, Path(args.run) / case[0] / case[1]),
                                cases(benches)))

    failed = 0
    for bench, corner, code, figures, reason in results:
        state = "ran" if code == 0 else f"FAILED ({reason})"
        failed += code != 0
        print(f"## {bench} at {corner} ({BENCHES[bench]}): {state}")
        for name, value in figures.items():
            print(f"{name} = {value}")
    print(f"{len(results) - failed} ran, {failed} failed")

    missed = 0
    for row, corner, state, reason in judged(ROWS, results):
        missed += state == "MISSED"
        print(f"{row.name} at {corner}: {state}" + (f" ({reason})" if reason else ""))
    return 1 if failed or missed else 0


def cases(benches):
    return [(b, c) for b in benches for c in spice.CROSSINGS if c in ONLY_AT.get(b, (c,))]


def judged(rows, results):
    """(row, crossing, state, reason) of every row at every crossing of its bench, the state
    met, MISSED or not run."""
    found = []
    for row in rows:
        runs = [(corner, code, figures) for bench, corner, code, figures, _ in results
                if bench == row.bench]
        if not runs:
            found.append((row, ", ".join(ONLY_AT.get(row.bench, spice.CROSSINGS)), "not run", ""))
        for corner, code, figures in runs:
            found.append((row, corner, *row.judge(code, figures)))
    return found


if __name__ == "__main__":
    sys.exit(main())
