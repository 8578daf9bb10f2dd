import pytest

from loader import script


def crossings_script():
    return script("scripts/crossings.py", "crossings_script")


def vco_run(corner, code=0, **figures):
    return ("vco", corner, code, {name: str(value) for name, value in figures.items()}, "")


def states(script, results):
    return {(row.name, corner): (state, reason)
            for row, corner, state, reason in script.judged(script.ROWS, results)}


def test_vco_runs_only_at_the_passive_crossings():
    script = crossings_script()
    cases = script.cases(["startup", "vco"])
    assert [c for b, c in cases if b == "vco"] == ["ss_passive_bcs", "ff_passive_wcs"]
    assert len([c for b, c in cases if b == "startup"]) == 4


def test_rows_met_and_missed():
    script = crossings_script()
    found = states(script, [vco_run("ss_passive_bcs", f_low_hold_ghz=5.9786, f_high_ghz=6.41),
                            vco_run("ff_passive_wcs", f_low_hold_ghz=6.05, f_high_ghz=6.2641)])
    assert found["crossing_vco_low", "ss_passive_bcs"][0] == "met"
    assert found["crossing_vco_high", "ss_passive_bcs"][0] == "met"
    assert found["crossing_vco_low", "ff_passive_wcs"][0] == "MISSED"
    assert found["crossing_vco_high", "ff_passive_wcs"][0] == "MISSED"
    assert "6.2641" in found["crossing_vco_high", "ff_passive_wcs"][1]


@pytest.mark.parametrize("value, state", [(6.0, "met"), (6.0001, "MISSED")])
def test_the_limit_itself_is_met(value, state):
    script = crossings_script()
    found = states(script, [vco_run("ss_passive_bcs", f_low_hold_ghz=value, f_high_ghz=6.3)])
    assert found["crossing_vco_low", "ss_passive_bcs"][0] == state
    assert found["crossing_vco_high", "ss_passive_bcs"][0] == "met"


@pytest.mark.parametrize("run", [vco_run("ss_passive_bcs", f_high_ghz=6.41),
                                 vco_run("ss_passive_bcs", f_low_hold_ghz="nan", f_high_ghz=6.41),
                                 vco_run("ss_passive_bcs", 1, f_low_hold_ghz=5.9, f_high_ghz=6.41)])
def test_a_missing_figure_or_failed_run_is_a_miss(run):
    found = states(crossings_script(), [run])
    assert found["crossing_vco_low", "ss_passive_bcs"][0] == "MISSED"


def test_a_bench_left_out_is_not_run():
    script = crossings_script()
    found = script.judged(script.ROWS, [("startup", "ss_cold", 0, {"loop_gain": "3.8"}, "")])
    assert [state for _, _, state, _ in found] == ["not run", "not run"]


@pytest.mark.parametrize("f_high, code", [(6.3165, 0), (6.2641, 1)])
def test_a_miss_ends_the_script_with_a_failure(monkeypatch, tmp_path, capsys, f_high, code):
    script = crossings_script()
    monkeypatch.setattr(script, "run", lambda bench, corner, folder: vco_run(
        corner, f_low_hold_ghz=5.9786, f_high_ghz=f_high))
    monkeypatch.setattr("sys.argv", ["crossings.py", "--bench", "vco", "--run", str(tmp_path)])
    assert script.main() == code
    printed = capsys.readouterr().out
    assert printed.count("crossing_vco_high at ") == 2
    assert ("MISSED" in printed) == bool(code)
