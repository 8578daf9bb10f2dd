import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from apafrac import spice  # noqa: E402

# shortest bench of each block
BENCHES = {
    "startup": "bias, vco_tank, vco_amp, coil",
    "pump": "pfd, pump, loop_filter",
    "divider": "div2_quad, cml2cmos",
    "mmd": "mmd_cml23, mmd_tspc23",
    "gate": "out_gate",
}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")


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
    cases = [(b, c) for b in benches for c in spice.CROSSINGS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda case: run(*case, Path(args.run) / case[0] / case[1]), cases))

    failed = 0
    for bench, corner, code, figures, reason in results:
        state = "ran" if code == 0 else f"FAILED ({reason})"
        failed += code != 0
        print(f"## {bench} at {corner} ({BENCHES[bench]}): {state}")
        for name, value in figures.items():
            print(f"{name} = {value}")
    print(f"{len(results) - failed} ran, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
