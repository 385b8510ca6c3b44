import shutil
from pathlib import Path

import numpy as np
import pytest

from cfdmeas import MeasureError
from cfdmeas.logic import (LSB, PERIOD, RESET_TEST, VDD, Case, check_case, main, mode_source,
                           nearest_code, noise_figures, noise_source, noiseless_cases, noisy_cases,
                           offset_for, reset_figures, reset_test, residual, shifted_code, stop_time,
                           windows_for)

ROOT = Path(__file__).resolve().parents[1]

FIRST_RISE = 5.5e-9          # the bench's CLK, mid-swing
STEP = 1e-9


# SYNTHETIC WAVEFORMS

def clock(t):
    phase = np.mod(t - 5e-9, PERIOD)
    rising = np.clip(phase / 1e-9, 0, 1)
    falling = np.clip((phase - 50e-9) / 1e-9, 0, 1)
    return np.where(t < 5e-9, 0.0, VDD * (rising - falling))


def rising_edge(cycle):
    return FIRST_RISE + cycle * PERIOD


def waves_of(case, found, start_cycle, trim=None, shifted=None, tester=None, end=None):
    """Bench outputs of a search that shifts its start bit after the rising edge of the
    given cycle of the last window, holds found on CODE and takes TRIM while TEST is low."""
    t = np.arange(0.0, stop_time(case) + STEP / 2, STEP)
    test = np.zeros_like(t)
    for start, finish in case.windows:
        test[(t > start) & (t <= finish)] = VDD
    high = test > 0
    trim = case.trim if trim is None else trim
    shifted = found if shifted is None else shifted
    bits = [1] + [shifted >> (5 - index) & 1 for index in range(6)]
    sdo = np.zeros_like(t)
    for index, value in enumerate(bits):
        span = (t > rising_edge(start_cycle + index) + 1e-9) & (t < rising_edge(start_cycle + index + 1))
        sdo[span & high] = VDD * value
    capture = rising_edge(start_cycle + 6) + PERIOD / 2 + 1e-9
    after = t > case.windows[-1][0]
    waves = {"time": t, "clk": clock(t), "test": test, "zc": np.zeros_like(t), "sdo": sdo,
             "rnd": np.zeros_like(t), "wadj": VDD - test}
    tester = found if tester is None else tester
    for bit in range(6):
        waves[f"code{bit}"] = np.where(high, found >> bit & 1, trim >> bit & 1) * VDD
        waves[f"fuse{bit}"] = np.where(after & (t > capture), tester >> bit & 1,
                                       32 >> bit & 1) * VDD
    return waves


def standard_case(balance=20.6, trim=45):
    return Case("synthetic", offset_for(balance), trim, windows_for())


# NEAREST CODE

def test_nearest_code_either_side_of_a_half_code():
    assert nearest_code(offset_for(20.45)) == 20
    assert nearest_code(offset_for(20.55)) == 21


def test_offset_sign():
    # a positive offset is trimmed by codes below 32
    assert nearest_code(2 * LSB) == 30
    assert nearest_code(-2 * LSB) == 34
    assert residual(2 * LSB, 30) == pytest.approx(0.0, abs=1e-12)
    assert residual(0.0, 33) == pytest.approx(LSB)


def test_nearest_code_beyond_the_range():
    assert nearest_code(offset_for(-3.0)) == 0
    assert nearest_code(offset_for(-0.55)) == 0
    assert nearest_code(offset_for(63.55)) == 63
    assert nearest_code(offset_for(100.0)) == 63


def test_nearest_code_of_a_garbled_offset_fails():
    with pytest.raises(MeasureError):
        nearest_code(float("nan"))


# CASES

def test_every_code_is_an_answer_and_half_codes_split():
    answers = {}
    for case in noiseless_cases():
        answers[case.name] = nearest_code(case.vos)
    assert set(answers.values()) == set(range(64))
    for code in range(63):
        assert answers[f"half_{code}_below"] == code
        assert answers[f"half_{code}_above"] == code + 1


def test_the_search_window_is_the_channel_benches():
    assert windows_for() == [pytest.approx((400e-9, 4.3e-6))]
    restarted = windows_for([(0.6e-6, 0.3e-6)])
    assert restarted[0] == pytest.approx((400e-9, 1.0e-6))
    assert restarted[1] == pytest.approx((1.3e-6, 5.2e-6))


def test_noisy_chips_are_seeded_and_sized():
    first = noisy_cases(50, 7, 50e-6)
    again = noisy_cases(50, 7, 50e-6)
    other = noisy_cases(50, 8, 50e-6)
    assert [case.vos for case in first] == [case.vos for case in again]
    assert [case.vos for case in first] != [case.vos for case in other]
    noise = np.concatenate([case.noise for case in first])
    assert np.std(noise) == pytest.approx(50e-6, rel=0.05)
    assert abs(np.mean(noise)) < 5e-6
    balances = [32 - case.vos / LSB for case in first]
    assert min(balances) >= 0 and max(balances) <= 63
    assert max(balances) - min(balances) > 40


# SOURCES

def pwl_points(line):
    body = line.split("pwl(", 1)[1].rsplit(")", 1)[0]
    numbers = [float(value) for value in body.replace("\n+", " ").split()]
    assert len(numbers) % 2 == 0
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_noise_holds_over_each_rising_edge():
    noise = np.array([1e-5, -3e-5, 2e-5, 4e-5, -1e-5])
    times, values = pwl_points(noise_source(noise))
    assert np.all(np.diff(times) > 0)
    for cycle, value in enumerate(noise):
        assert np.interp(rising_edge(cycle), times, values) == pytest.approx(value, rel=1e-6)
    steps = np.mod(times[1:] - FIRST_RISE, PERIOD)
    assert np.all((steps > 10e-9) & (steps < PERIOD / 2 - 10e-9)), "noise moves near a CLK edge"


def test_noiseless_source_is_zero():
    assert noise_source(None) == "Vnoise inp noisy 0"


def test_mode_source_follows_the_windows():
    times, values = pwl_points(mode_source(windows_for([(1e-6, 30e-9)])))
    assert np.interp(0.39e-6, times, values) == 0
    assert np.interp(0.5e-6, times, values) == VDD
    assert np.interp(1.41e-6, times, values) == 0
    assert np.interp(1.44e-6, times, values) == VDD


# READINGS

def test_shifted_code_known_answer():
    case = standard_case()
    waves = waves_of(case, 52, start_cycle=34)
    code, last = shifted_code(waves, *case.windows[0])
    assert code == 52
    assert last == pytest.approx(rising_edge(40) + PERIOD / 2, abs=2e-9)


def test_shifted_code_is_msb_first():
    case = standard_case()
    # 52 is 110100, and LSB first it would read 001011
    waves = waves_of(case, 52, start_cycle=34)
    assert shifted_code(waves, *case.windows[0])[0] != 11


def test_shift_cut_by_test_gives_no_code():
    case = standard_case()
    waves = waves_of(case, 52, start_cycle=34)
    start, _ = case.windows[0]
    assert shifted_code(waves, start, rising_edge(38)) == (None, None)


def test_no_start_bit_gives_no_code():
    case = standard_case()
    waves = waves_of(case, 52, start_cycle=34)
    waves["sdo"][:] = 0.0
    assert shifted_code(waves, *case.windows[0]) == (None, None)


def test_undefined_sdo_fails():
    case = standard_case()
    waves = waves_of(case, 52, start_cycle=34)
    waves["sdo"][waves["time"] > rising_edge(36)] = 0.5 * VDD
    with pytest.raises(MeasureError, match="no logic level"):
        shifted_code(waves, *case.windows[0])


def test_check_case_passes_the_nearest_code():
    case = standard_case(20.6, trim=45)
    assert check_case(waves_of(case, 21, start_cycle=34), case) == []
    assert case.found == 21


def test_check_case_fails_a_code_off_by_one_either_way():
    for found in (20, 22):
        case = standard_case(20.6, trim=45)
        problems = check_case(waves_of(case, found, start_cycle=34), case)
        assert any("nearest is 21" in problem for problem in problems)


def test_check_case_fails_a_capture_after_the_window():
    # the tester reads at 4.25 us, so a shift that ends later leaves its default of 32
    case = standard_case(32.2, trim=45)
    problems = check_case(waves_of(case, 32, start_cycle=36), case)
    assert any("after the tester's code is read" in problem for problem in problems)


def test_check_case_fails_disagreeing_readings():
    case = standard_case(20.6, trim=45)
    problems = check_case(waves_of(case, 21, start_cycle=34, tester=32), case)
    assert any("disagree" in problem for problem in problems)
    case = standard_case(20.6, trim=45)
    problems = check_case(waves_of(case, 21, start_cycle=34, shifted=42), case)
    assert any("disagree" in problem for problem in problems)


def test_check_case_fails_a_wrong_fused_path():
    case = standard_case(20.6, trim=45)
    problems = check_case(waves_of(case, 21, start_cycle=34, trim=44), case)
    assert any("TRIM with TEST low" in problem for problem in problems)


def test_check_case_fails_wadj_high_during_the_search():
    # high for one cycle in the middle of bit 1, as a glitch on WADJ would be
    case = standard_case(20.6, trim=45)
    waves = waves_of(case, 21, start_cycle=34)
    waves["wadj"][(waves["time"] > 2.95e-6) & (waves["time"] < 3.05e-6)] = VDD
    problems = check_case(waves, case)
    assert any("WADJ is not low with TEST high at 2956 ns" in problem for problem in problems)


def test_check_case_fails_wadj_high_during_the_shift():
    case = standard_case(20.6, trim=45)
    waves = waves_of(case, 21, start_cycle=34)
    waves["wadj"][waves["time"] > rising_edge(37)] = VDD
    problems = check_case(waves, case)
    assert any("WADJ is not low with TEST high" in problem for problem in problems)


def test_check_case_fails_wadj_low_in_normal_operation():
    case = standard_case(20.6, trim=45)
    waves = waves_of(case, 21, start_cycle=34)
    waves["wadj"][:] = 0.0
    problems = check_case(waves, case)
    assert any("WADJ is not high with TEST low" in problem for problem in problems)


def test_check_case_fails_undefined_code():
    case = standard_case(20.6, trim=45)
    waves = waves_of(case, 21, start_cycle=34)
    waves["code3"][waves["time"] > 4.1e-6] = 0.5 * VDD
    problems = check_case(waves, case)
    assert problems and case.found is None


def test_garbled_waves_fail():
    case = standard_case()
    waves = waves_of(case, 21, start_cycle=34)
    del waves["sdo"]
    with pytest.raises(MeasureError, match="no waveform of sdo"):
        check_case(waves, case)
    waves = waves_of(case, 21, start_cycle=34)
    del waves["wadj"]
    with pytest.raises(MeasureError, match="no waveform of wadj"):
        check_case(waves, case)


# NOISE FIGURES

def test_noise_figures_known_answer():
    step = 0.127e-3
    offsets = [offset_for(balance, step) for balance in (20.0, 20.4, 19.2, 21.6)]
    codes = [20, 20, 20, 20]
    figures = noise_figures(offsets, codes, 0.094e-3, 0.15e-3, step)
    assert figures["within_pct"] == pytest.approx(50.0)
    assert figures["over_limit_pct"] == pytest.approx(25.0)
    assert figures["residual_max_mv"] == pytest.approx(1.6 * step * 1e3)
    residuals = np.array([0.0, -0.4, 0.8, -1.6]) * step * 1e3
    assert figures["residual_sigma_mv"] == pytest.approx(np.std(residuals))
    assert figures["residual_mean_mv"] == pytest.approx(np.mean(residuals))


def test_noise_worst_in_either_order():
    small, large = offset_for(20.1), offset_for(22.0)
    first = noise_figures([small, large], [20, 20], 0.094e-3, 0.15e-3)
    second = noise_figures([large, small], [20, 20], 0.094e-3, 0.15e-3)
    assert first["residual_max_mv"] == second["residual_max_mv"] == pytest.approx(2 * LSB * 1e3)


def test_noise_figures_reject_garbled_input():
    with pytest.raises(MeasureError):
        noise_figures([], [], 0.094e-3, 0.15e-3)
    with pytest.raises(MeasureError):
        noise_figures([0.0, 0.0], [32], 0.094e-3, 0.15e-3)
    with pytest.raises(MeasureError):
        noise_figures([0.0], [64], 0.094e-3, 0.15e-3)
    with pytest.raises(MeasureError):
        noise_figures([float("nan")], [32], 0.094e-3, 0.15e-3)


# RESET TEST OUTPUT

RESET_LOG = "unknowns = 0\nreset_failures = 2\nreset test done\n"


def test_reset_figures_known_answer():
    assert reset_figures(RESET_LOG) == {"unknowns": 0, "reset_failures": 2}
    assert reset_figures("unknowns = 7\nreset_failures = 0\nreset test done\n")["unknowns"] == 7


@pytest.mark.parametrize("text", [
    "",
    "unknowns = 0\nreset_failures = 0\n",
    "reset_failures = 0\nreset test done\n",
    "unknowns = x\nreset_failures = 0\nreset test done\n",
    "unknowns = 0\nunknowns = 0\nreset_failures = 0\nreset test done\n",
], ids=["empty", "no_end", "no_unknowns", "garbled", "twice"])
def test_reset_figures_reject_incomplete_logs(text):
    with pytest.raises(MeasureError):
        reset_figures(text)


# RESET TEST IN ICARUS

def reset_tree(folder, change=None):
    for name in RESET_TEST:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if change:
        path = folder / "rtl/cfd_trim.sv"
        text = path.read_text()
        assert change[0] in text
        path.write_text(text.replace(*change))
    return folder


def require_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")


def test_reset_test_of_the_logic_is_clean(tmp_path):
    require_icarus()
    root = reset_tree(tmp_path / "tree")
    assert reset_test(root, tmp_path / "run") == {"unknowns": 0, "reset_failures": 0}


def test_reset_test_counts_a_register_without_reset(tmp_path):
    require_icarus()
    root = reset_tree(tmp_path / "tree", ("      code_reg  <= 6'b100000;\n", ""))
    assert reset_test(root, tmp_path / "run")["unknowns"] > 0


def test_reset_test_of_rtl_that_does_not_compile_fails(tmp_path):
    require_icarus()
    root = reset_tree(tmp_path / "tree", ("endmodule", ""))
    with pytest.raises(MeasureError, match="iverilog exited"):
        reset_test(root, tmp_path / "run")


def test_bench_without_its_libraries_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        main(["--part", "cases"])


def test_bench_needs_its_part():
    with pytest.raises(SystemExit):
        main([])
