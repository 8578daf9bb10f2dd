import argparse
import os
import re
import subprocess
import sys
import time

import pytest

from apafrac import spice


def test_figures_read_name_equals_number_lines():
    log = "Circuit: * deck\nfreq_error_ppm = -3.25\n  lock_flag = 1\nNote: x = y\npower_mw=19.5e0\n"
    found = spice.figures(log)
    assert found == {"freq_error_ppm": -3.25, "lock_flag": 1.0, "power_mw": 19.5}


def test_time_reversals_are_parsed_in_seconds():
    line = "Error: time reversal (2.15344e-07->2.153388352e-07) in Icarus Shim VPI!"
    (later, earlier), = spice.REVERSAL.findall(line)
    assert float(later) - float(earlier) == pytest.approx(5.1648e-12, rel=1e-3)


def test_corner_header_follows_the_limits_file():
    text = spice.header("ss")
    assert "mos_ss" in text and "res_wcs" in text and "hbt_wcs" in text
    assert ".temp 125" in text and "vdd=1.14" in text
    text = spice.header("ff")
    assert "mos_ff" in text and "cap_bcs" in text and ".temp -40" in text


def test_unknown_corner_and_missing_block_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimError, match="unknown corner"):
        spice.header("nokit")
    with pytest.raises(spice.SimError, match="missing"):
        spice.netlist(["no_such_block"])


def test_error_line_holding_the_title_is_kept():
    title = "Error amplifier check deck"
    log = ("Circuit: error amplifier check deck\n"
           "Error: error amplifier check deck: could not find model nch\n"
           "v(a) = 1.0\n")
    bad = spice.errors(log, title)
    assert bad == ["Error: error amplifier check deck: could not find model nch"]


def test_title_echo_alone_is_not_an_error():
    assert spice.errors("Circuit: error amplifier check deck\nv(a) = 1\n",
                        "Error amplifier check deck") == []
    assert spice.errors("Circuit: *\nError: singular matrix\n", "*") == ["Error: singular matrix"]


def test_time_reversal_is_an_error_unless_allowed():
    line = "Error: time reversal (2.15344e-07->2.153388352e-07) in Icarus Shim VPI!"
    assert spice.errors(line, "deck") == [line]
    assert spice.errors(line, "deck", reversals_allowed=True) == []


def test_crossing_corners_have_their_own_headers(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header("ss_cold")
    assert "mos_ss" in text and ".temp -40" in text and "vdd=1.14" in text and "res_wcs" in text
    text = spice.header("ff_hot_low")
    assert "mos_ff" in text and ".temp 125" in text and "vdd=1.14" in text and "cap_bcs" in text
    assert "res_bcs" in spice.header("ss_passive_bcs") and "mos_ss" in spice.header("ss_passive_bcs")
    assert "res_wcs" in spice.header("ff_passive_wcs") and "mos_ff" in spice.header("ff_passive_wcs")


def test_spiceinit_loads_the_models_on_one_thread(tmp_path):
    spice.spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text and "psp103.osdi" in text
    stamp = (tmp_path / ".spiceinit").stat().st_mtime_ns
    spice.spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == stamp
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


PAUSED_DECK = """* paused step
v1 a 0 pwl(0 0 1n 1 2n 1 2.1n 0 20n 0)
r1 a b 1k
c1 b 0 1p
.control
stop when time > 5n
tran 10p 20n
wrdata before.txt v(a)
{pause}resume
wrdata after.txt v(a)
quit
.endc
.end
"""


def _level(path, at):
    rows = [line.split() for line in path.read_text().splitlines()]
    return min(rows, key=lambda row: abs(float(row[0]) - at))[1]


def test_a_paused_run_goes_on_with_the_lines_it_is_given(tmp_path):
    seen = []

    def pause(folder):
        seen.append((folder / "before.txt").is_file())
        return ["alter @v1[pwl] = [ 0 0 1n 1 2n 1 2.1n 0 8n 0 8.1n 1 12n 1 12.1n 0 ]",
                "echo placed"]

    spice.run(PAUSED_DECK.format(pause=spice.PAUSE_LINES), tmp_path, "paused", pause=pause)
    assert seen == [True]
    after = tmp_path / "after.txt"
    # the new pulse from 8.1 to 12 ns is there, and the old waveform before the pause
    assert float(_level(after, 10e-9)) == pytest.approx(1.0)
    assert float(_level(after, 7e-9)) == pytest.approx(0.0)
    assert float(_level(after, 1.5e-9)) == pytest.approx(1.0)
    assert float(_level(after, 14e-9)) == pytest.approx(0.0)


def test_a_failed_placement_ends_the_run(tmp_path):
    def pause(folder):
        raise RuntimeError("no placement")

    with pytest.raises(RuntimeError, match="no placement"):
        spice.run(PAUSED_DECK.format(pause=spice.PAUSE_LINES), tmp_path, "paused", pause=pause)
    assert not (tmp_path / "after.txt").exists()


def test_a_paused_run_needs_its_pause_lines(tmp_path):
    with pytest.raises(spice.SimError, match="pause lines"):
        spice.run(PAUSED_DECK.format(pause=""), tmp_path, "paused", pause=lambda folder: [])


STEERED_DECK = """* steered steps
v1 a 0 pwl(0 0)
r1 a b 1k
c1 b 0 1p
.control
stop when time > 2n
tran 10p 40n
wrdata seen.txt v(a)
{steer}let reached = time[length(time) - 1]
echo "steered_to = $&reached"
wrdata last.txt v(a)
quit
.endc
.end
"""


def test_a_steered_run_pauses_after_every_script_until_the_last(tmp_path):
    ends = []

    def steer(folder):
        ends.append(float((folder / "seen.txt").read_text().split()[-2]))
        step = len(ends)
        # one more volt at every pause, each level held until the next
        wave = " ".join(f"{2 * k + 2.1}n {k} {2 * k + 2.2}n {k + 1}" for k in range(step))
        lines = ["delete all", f"compose w values 0 0 {wave}", "alter @v1[pwl] = w",
                 f"stop when time > {2 * step + 2}n", "resume", "wrdata seen.txt v(a)"]
        return lines, step == 3

    found, _ = spice.run(STEERED_DECK.format(steer=spice.STEER_LINES), tmp_path, "steered",
                         steer=steer)
    assert ends == pytest.approx([2e-9, 4e-9, 6e-9], abs=0.05e-9)
    # the last script ran, and the deck went on from where it stopped
    assert found["steered_to"] == pytest.approx(8e-9, abs=0.05e-9)
    last = tmp_path / "last.txt"
    assert float(_level(last, 3e-9)) == pytest.approx(1.0)
    assert float(_level(last, 5e-9)) == pytest.approx(2.0)
    assert float(_level(last, 7.5e-9)) == pytest.approx(3.0)


def test_a_failed_steer_ends_the_run(tmp_path):
    def steer(folder):
        raise RuntimeError("no plan")

    with pytest.raises(RuntimeError, match="no plan"):
        spice.run(STEERED_DECK.format(steer=spice.STEER_LINES), tmp_path, "steered",
                  steer=steer)
    assert not (tmp_path / "last.txt").exists()


def test_a_steered_run_needs_its_steering_lines(tmp_path):
    with pytest.raises(spice.SimError, match="steering lines"):
        spice.run(STEERED_DECK.format(steer=spice.PAUSE_LINES), tmp_path, "steered",
                  steer=lambda folder: ([], True))
    with pytest.raises(spice.SimError, match="not both"):
        spice.run(STEERED_DECK.format(steer=spice.STEER_LINES), tmp_path, "steered",
                  steer=lambda folder: ([], True), pause=lambda folder: [])


# BAD INPUTS
BENCHES = spice.ROOT / "benches"


def _bench(script, *arguments, **environment):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, str(BENCHES / script), *arguments], env=env,
                          capture_output=True, text=True, timeout=120)


def _one_line(done, message):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0 and done.stdout == ""
    assert len(lines) == 1 and re.search(message, lines[0]), done.stderr
    return lines[0]


def test_kit_checks_name_the_missing_kit(tmp_path):
    assert spice.check_kit() == spice.KIT
    with pytest.raises(spice.SimError, match=r"^kit nokit not found under "):
        spice.check_kit(spice.KIT.parent / "nokit")
    (tmp_path / "nokit").mkdir()
    with pytest.raises(spice.SimError, match=r"nokit lacks libs.tech"):
        spice.check_kit(tmp_path / "nokit")


def test_run_folder_is_made_and_checked(tmp_path):
    assert spice.run_folder(tmp_path / "a" / "b") == (tmp_path / "a" / "b").resolve()
    assert list((tmp_path / "a" / "b").iterdir()) == []
    (tmp_path / "file").write_text("x")
    with pytest.raises(spice.SimError, match="is a file, not a folder"):
        spice.run_folder(tmp_path / "file")
    with pytest.raises(spice.SimError, match="a file stands in its path"):
        spice.run_folder(tmp_path / "file" / "run")
    # /sys takes no new file or folder, even from root
    with pytest.raises(spice.SimError, match="is not writable"):
        spice.run_folder("/sys")
    with pytest.raises(spice.SimError, match="cannot be made"):
        spice.run_folder("/sys/apafrac_run")


@pytest.mark.parametrize("script", ["mmd.py", "divider.py"])
def test_a_bench_refuses_bad_inputs_in_one_line(tmp_path, script):
    bench = script.removesuffix(".py")
    (tmp_path / "file").write_text("x")
    _one_line(_bench(script, "--corner", "nokit", "--run", str(tmp_path / "run")),
              rf"^{bench} bench: unknown corner 'nokit'")
    _one_line(_bench(script, "--corner", "tt", "--run", str(tmp_path / "file")),
              rf"^{bench} bench: run folder .*file is a file, not a folder$")
    _one_line(_bench(script, "--corner", "tt", "--run", "/sys/apafrac_run"),
              rf"^{bench} bench: run folder /sys/apafrac_run cannot be made")
    _one_line(_bench(script, "--corner", "tt", "--run", str(tmp_path / "run"),
                     PDK_ROOT=str(tmp_path)),
              rf"^{bench} bench: kit ihp-sg13g2 not found under {tmp_path}")
    assert not (tmp_path / "run").exists()


def test_the_logic_bench_refuses_a_bad_run_folder(tmp_path):
    (tmp_path / "file").write_text("x")
    _one_line(_bench("rtl.py", "--run", str(tmp_path / "file")),
              r"^rtl bench: run folder .*file is a file, not a folder$")
    _one_line(_bench("rtl.py", "--run", "/sys"), r"^rtl bench: run folder /sys is not writable")
    done = _bench("rtl.py", "--corner", "tt", "--run", str(tmp_path))
    assert done.returncode == 2 and "unrecognized arguments: --corner" in done.stderr


def test_signoff_dir_is_the_run_folder_as_given(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "given"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setattr(sys, "argv", ["bench"])
    args = spice.bench_arguments(argparse.ArgumentParser(), "mmd")
    assert args.corner == "ss" and args.run == (tmp_path / "given").resolve()


# RERUNS
RERUN_DECK = """* rerun
v1 a 0 1
{load}
.control
op
wrdata rerun.txt v(a)
quit
.endc
.end
"""


def test_a_failed_rerun_leaves_no_old_record(tmp_path):
    spice.run(RERUN_DECK.format(load="r1 a 0 1k"), tmp_path, "rerun")
    assert (tmp_path / "rerun.txt").is_file() and (tmp_path / "rerun.log").is_file()
    (tmp_path / "other.txt").write_text("kept")
    with pytest.raises(spice.SimError, match="could not find"):
        spice.run(RERUN_DECK.format(load="m1 a a 0 0 nomodel"), tmp_path, "rerun")
    assert not (tmp_path / "rerun.txt").exists()
    assert "nomodel" in (tmp_path / "rerun.log").read_text()
    assert (tmp_path / "other.txt").read_text() == "kept"


# half a second of CPU, then half a second asleep
HALF_BUSY = ("import time\n"
             "start = time.process_time()\n"
             "while time.process_time() - start < 0.5:\n"
             "    pass\n"
             "time.sleep(0.5)\n")


def test_reap_gives_the_process_cpu_not_its_wall_time():
    for timeout in (None, 30):
        process = subprocess.Popen([sys.executable, "-c", HALF_BUSY])
        # a busy sibling in this process must not count
        start = time.process_time()
        while time.process_time() - start < 0.3:
            pass
        cpu = spice.reap(process, timeout)
        assert process.returncode == 0
        assert 0.45 < cpu < 0.75


def test_reap_keeps_the_exit_code_and_the_time_limit():
    process = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    spice.reap(process)
    assert process.returncode == 3
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(5)"])
    with pytest.raises(subprocess.TimeoutExpired):
        spice.reap(process, 0.2)
    process.kill()
    process.wait()


def test_looking_at_a_run_leaves_its_cpu_to_reap():
    process = subprocess.Popen([sys.executable, "-c", HALF_BUSY])
    while spice.running(process):
        time.sleep(0.05)
    assert not spice.running(process)
    assert 0.45 < spice.reap(process) < 0.75


def test_a_deck_reports_its_own_cpu(tmp_path):
    deck = ("rc deck\nv1 in 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n"
            ".control\ntran 10p 2u\n.endc\n.end\n")
    found, _ = spice.run(deck, tmp_path, "rc")
    assert found["deck_cpu_s"] > 0


def test_own_supply_moves_one_instance_and_refuses_the_rest():
    text = "xa n1 vdd vss buf\nxmmd ip in fdiv vdd vss mmd\n"
    moved = spice.own_supply(text, "xmmd", "vddm", cell="mmd")
    assert moved.splitlines() == ["xa n1 vdd vss buf", "xmmd ip in fdiv vddm vss mmd"]
    with pytest.raises(spice.SimError, match="not one"):
        spice.own_supply(text + "xmmd ip in fdiv vdd vss mmd\n", "xmmd", "vddm")
    with pytest.raises(spice.SimError, match="not one"):
        spice.own_supply("xa n1 vdd vss buf\n", "xmmd", "vddm")
    with pytest.raises(spice.SimError, match="no vdd port"):
        spice.own_supply("xmmd ip in fdiv vss vdd mmd\n", "xmmd", "vddm")
    with pytest.raises(spice.SimError, match="no vdd port"):
        spice.own_supply(text, "xmmd", "vddm", cell="mmd_old")
