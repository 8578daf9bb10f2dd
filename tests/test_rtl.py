import subprocess
from pathlib import Path

import numpy as np
import pytest

from apafrac import mash, rtlsim

TESTS = Path(__file__).resolve().parent / "rtl"


@pytest.fixture(scope="module")
def mash_image(tmp_path_factory):
    out = tmp_path_factory.mktemp("mash") / "mash111_tb.vvp"
    return rtlsim.compile_image([rtlsim.RTL / "mash111.sv", TESTS / "mash111_tb.sv"], "mash111_tb", out)


def run_mash(image, folder, frac, nint, codes):
    vectors = folder / f"codes_{frac}_{nint}.txt"
    np.savetxt(vectors, np.asarray(codes), fmt="%d")
    return rtlsim.run(image, [f"+frac={frac}", f"+nint={nint}", f"+vectors={vectors}"])


@pytest.mark.parametrize("frac, nint", [
    (mash.frac_code(0.6), 24), (mash.frac_code(0.37), 25), (1 << 21, 24), (1, 24),
    (mash.MASK, 27), (mash.MASK, 19), (0, 16), (0, 31),
])
def test_mash_matches_the_model(mash_image, tmp_path, frac, nint):
    run_mash(mash_image, tmp_path, frac, nint, mash.sequence(frac, nint, 4096))


@pytest.mark.parametrize("nint", [16, 31])
def test_mash_saturates_a_code_out_of_range(mash_image, tmp_path, nint):
    # the model refuses these registers, so take y from a legal run and clip
    frac = mash.frac_code(0.6)
    y = mash.offsets(mash.sequence(frac, 24, 2048), 24)
    run_mash(mash_image, tmp_path, frac, nint, np.clip(nint - 16 + y, 0, 15))


def test_mash_bench_reports_a_wrong_code(mash_image, tmp_path):
    codes = mash.sequence(mash.frac_code(0.6), 24, 256)
    codes[200] = 15 - codes[200]
    with pytest.raises(rtlsim.RtlError, match="cycle 200"):
        run_mash(mash_image, tmp_path, mash.frac_code(0.6), 24, codes)


def test_lock_detect_cases(tmp_path):
    image = rtlsim.compile_image([rtlsim.RTL / "lock_detect.sv", TESTS / "lock_detect_tb.sv"],
                           "lock_detect_tb", tmp_path / "lock_detect_tb.vvp")
    rtlsim.run(image)


def test_reset_leaves_no_unknown_output(tmp_path):
    image = rtlsim.compile_image(rtlsim.LOOP_LOGIC + [TESTS / "reset_tb.sv"], "reset_tb",
                           tmp_path / "reset_tb.vvp")
    rtlsim.run(image)


def test_loop_logic_image_for_d_cosim(tmp_path):
    image = rtlsim.build("loop_logic", tmp_path, parameters={"FRAC": 1 << 21, "NINT": 25})
    assert image.is_file()
    assert (tmp_path / "loop_logic.param").read_text() == f'.param loop_logic_vvp="{image}"\n'
    text = rtlsim.include(image)
    assert f'"{image}"' in text and "d_cosim" in text
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True).stdout
    assert "FRAC = 2097152, NINT = 25" in log


def test_loop_logic_build_refuses_bad_input(tmp_path):
    with pytest.raises(rtlsim.RtlError):
        rtlsim.build("loop_logic", tmp_path / "Capital")
    with pytest.raises(rtlsim.RtlError):
        rtlsim.build("loop_logic", tmp_path, parameters={"NINT": 30})
    with pytest.raises(rtlsim.RtlError):
        rtlsim.build("loop_logic", tmp_path, parameters={"GAIN": 3})
    with pytest.raises(rtlsim.RtlError):
        rtlsim.include(tmp_path / "missing.vvp")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire a = b; endmodule\n")
    with pytest.raises(rtlsim.RtlError):
        rtlsim.build("broken", tmp_path, top=broken)
