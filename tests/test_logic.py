import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from cfdmeas import MeasureError, kitcell
from cfdmeas.logic import (ARM_LEAD, ARM_WIDTH, KIT_CELLS, LSB, PERIOD, PULSE, RESET_TEST, TEST_ON, VDD, Case,
                           arm_source, calibration_cases, check_case, edge_after, flipping_pulse,
                           input_source, kept_code, main, mode_source, nearest_code, noise_figures,
                           noise_source, noiseless_cases, noisy_cases, offset_for, reset_figures,
                           reset_test, residual, schedule, searches, shifted_code, steps_source,
                           stop_time, windows_for)

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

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


def waves_of(case, found, start_cycle, trim=None, shifted=None, tester=None, end=None, kept=None):
    """Bench outputs of a search that shifts its start bit after the rising edge of the
    given cycle of the last window, holds found on CODE and takes TRIM while TEST is low,
    or the kept code after the last window if one is given."""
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
    low = np.where(t > case.windows[-1][1], trim if kept is None else kept, trim)
    for bit in range(6):
        waves[f"code{bit}"] = np.where(high, found >> bit & 1, low >> bit & 1) * VDD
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


# SEARCH PLANS

def test_the_schedule_is_the_37_cycle_search():
    samples, decided = schedule()
    assert samples == {5: [1], 4: [4], 3: [7, 8, 9], 2: [12, 13, 14], 1: [17, 18, 19, 20, 21],
                       0: [24, 25, 26, 27, 28]}
    # released on the second edge after TEST rises, last bit on SDO on the 37th
    assert decided == 29
    assert 1 + decided + 6 + 1 == 37


def test_plan_of_a_plain_search():
    [plan] = searches(standard_case())
    assert plan.code == 21
    assert plan.capture == pytest.approx(rising_edge(40) + PERIOD / 2)
    assert plan.read == pytest.approx(TEST_ON + 3.85e-6)
    assert not plan.restarted
    assert [code for _, code in plan.flags] == [None, 21]


def test_arm_restart_moves_the_shift_out():
    # caught on the edge of bit 5's sample, restarted two edges later, sampled two after that
    rise = rising_edge(6) - ARM_LEAD
    case = Case("armed", offset_for(20.6), 45, windows_for(high=7e-6), arms=[(rise, PULSE)])
    [plan] = searches(case)
    assert plan.restarted
    assert plan.capture == pytest.approx(rising_edge(8 + 1 + 29 + 6) + PERIOD / 2)
    assert plan.flags[1] == (pytest.approx(rising_edge(8)), None)


def test_arm_with_test_low_is_ignored():
    case = Case("quiet", offset_for(20.6), 45, windows_for(), arms=[(4.62e-6, PULSE)])
    [plan] = searches(case)
    assert not plan.restarted
    assert plan.capture == pytest.approx(rising_edge(40) + PERIOD / 2)


def test_arm_in_the_shift_out_is_refused():
    case = Case("cut", offset_for(20.6), 45, windows_for(high=7e-6),
                arms=[(rising_edge(37) - ARM_LEAD, PULSE)])
    with pytest.raises(MeasureError, match="during its shift-out"):
        searches(case)


def test_a_stimulus_on_a_clock_edge_is_refused():
    case = Case("race", offset_for(20.6), 45, windows_for(), keep=[(rising_edge(12) - 0.5e-9, 1)])
    with pytest.raises(MeasureError, match="races a CLK edge"):
        searches(case)


def test_balance_step_with_test_high_is_refused():
    case = Case("step", offset_for(20.6), 45, windows_for(), balances=[(2e-6, offset_for(30))])
    with pytest.raises(MeasureError, match="with TEST high"):
        searches(case)


# KEPT CODE

def kept_case(windows, keep, arms=()):
    return Case("kept", offset_for(20.6), 45, windows, keep=keep, arms=list(arms))


def test_kept_code_after_a_completed_search():
    case = kept_case(windows_for(), [(0.23e-6, 1), (5.33e-6, 0)])
    plans = searches(case)
    assert kept_code(case, plans, 0.3e-6) is None
    assert kept_code(case, plans, 4.5e-6) == 21
    assert kept_code(case, plans, 5.4e-6) is None


def test_kept_code_needs_keep_at_the_decision():
    case = kept_case(windows_for(), [(3.63e-6, 1)])
    assert kept_code(case, searches(case), 4.5e-6) is None
    case = kept_case(windows_for(), [(0.23e-6, 1), (1.93e-6, 0), (2.23e-6, 1)])
    assert kept_code(case, searches(case), 4.5e-6) == 21
    case = kept_case(windows_for(), [(0.23e-6, 1), (3.63e-6, 0), (3.83e-6, 1)])
    assert kept_code(case, searches(case), 4.5e-6) is None


def test_a_cut_search_clears_the_kept_code():
    case = kept_case(windows_for([(3.9e-6, 1e-6), (2e-6, 1e-6)]), [(0.23e-6, 1)])
    plans = searches(case)
    assert kept_code(case, plans, 5e-6) == 21
    assert kept_code(case, plans, 8e-6) is None
    assert kept_code(case, plans, 12.3e-6) == 21


def test_a_test_pulse_before_the_first_sample_keeps_the_code():
    case = kept_case(windows_for([(3.9e-6, 1e-6), (0.13e-6, 0.97e-6)], high=0.23e-6), [(0.23e-6, 1)])
    plans = searches(case)
    assert kept_code(case, plans, 6e-6) == 21
    assert kept_code(case, plans, 6.8e-6) is None


def test_arm_after_the_shift_out_clears_the_kept_code():
    rise = rising_edge(49) - ARM_LEAD
    case = kept_case(windows_for(high=5e-6), [(0.23e-6, 1)], [(rise, PULSE)])
    [plan] = searches(case)
    assert plan.read == pytest.approx(rising_edge(51) - 50e-9)
    assert kept_code(case, [plan], 5.5e-6) is None


# CALIBRATION CASES

def test_calibration_cases_are_sound():
    cases = calibration_cases()
    names = [case.name for case in cases]
    assert len(names) == len(set(names))
    for case in cases:
        plans = searches(case)
        assert all(plan.code != case.trim for plan in plans), case.name
        low = [0.0] + [edge for window in case.windows for edge in window] + [stop_time(case)]
        assert all(end - start >= 100e-9 for start, end in zip(low[0::2], low[1::2])), case.name


def test_each_bit_has_an_arm_case_over_one_of_its_samples():
    samples, _ = schedule()
    release = edge_after(TEST_ON) + 1
    for keep in ("low", "high"):
        for bit in range(6):
            [case] = [case for case in calibration_cases() if case.name == f"arm_bit{bit}_keep_{keep}"]
            [(rise, volts)] = case.arms
            covered = [edge for edge in samples[bit] if rise < rising_edge(release + edge) < rise + ARM_WIDTH]
            assert len(covered) == 1
            if bit <= 3:
                assert samples[bit][0] < covered[0] < samples[bit][-1]
            assert volts == flipping_pulse(case.vos, bit)
            [plan] = searches(case)
            assert plan.restarted and plan.capture < plan.read
            assert (plan.code if keep == "high" else None) == kept_code(case, [plan], stop_time(case) - 1e-7)


def test_arm_rate_case_never_completes():
    [case] = [case for case in calibration_cases() if case.name == "arm_rate"]
    first, second = searches(case)
    assert first.capture is not None
    assert second.capture is None and all(code is None for _, code in second.flags)
    assert kept_code(case, [first, second], stop_time(case) - 1e-7) is None


def test_flipping_pulse_turns_the_sample():
    # the MSB trial of a chip at 41.6 lies below its balance, so ZC is low and the pulse is positive
    assert flipping_pulse(offset_for(41.6), 5) == PULSE
    # the bit 4 trial, 48, lies above it
    assert flipping_pulse(offset_for(41.6), 4) == -PULSE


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


def test_quiet_sources_are_zero():
    case = standard_case()
    assert input_source(case) == "Vnoise inp noisy 0"
    assert steps_source("Vkeep", "skeep", []) == "Vkeep skeep 0 0"
    assert arm_source([]) == "Varm sarm 0 0"


def test_input_source_carries_steps_and_pulses():
    case = Case("shaped", offset_for(20.4), 9, windows_for([(3.9e-6, 1e-6)]),
                balances=[(4.83e-6, offset_for(47.6))], arms=[(2e-6, -PULSE)])
    times, values = pwl_points(input_source(case))
    assert np.all(np.diff(times) > 0)
    assert np.interp(1.9e-6, times, values) == 0
    assert np.interp(2.01e-6, times, values) == pytest.approx(-PULSE)
    assert np.interp(2.03e-6, times, values) == 0
    assert np.interp(6e-6, times, values) == pytest.approx(offset_for(47.6) - offset_for(20.4))


def test_noise_with_pulses_is_refused():
    case = Case("noisy", 0.0, 9, windows_for(), noise=np.zeros(50), arms=[(2e-6, PULSE)])
    with pytest.raises(MeasureError):
        input_source(case)


def test_keep_and_arm_sources():
    times, values = pwl_points(steps_source("Vkeep", "skeep", [(0.23e-6, 1), (5.33e-6, 0)]))
    assert np.interp(0.2e-6, times, values) == 0
    assert np.interp(1e-6, times, values) == VDD
    assert np.interp(5.4e-6, times, values) == 0
    times, values = pwl_points(arm_source([(2e-6, PULSE)]))
    assert np.interp(2.01e-6, times, values) == VDD
    assert np.interp(2.0215e-6, times, values) == 0


def test_stop_time_covers_keep_steps():
    case = Case("late", offset_for(20.4), 9, windows_for(), keep=[(0.23e-6, 1), (5.33e-6, 0)])
    assert stop_time(case) == pytest.approx(5.53e-6)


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


def test_check_case_passes_a_kept_code():
    case = kept_case(windows_for(), [(0.23e-6, 1)])
    assert check_case(waves_of(case, 21, start_cycle=34, kept=21), case) == []


def test_check_case_fails_trim_where_the_code_is_kept():
    case = kept_case(windows_for(), [(0.23e-6, 1)])
    problems = check_case(waves_of(case, 21, start_cycle=34), case)
    assert any("not the kept code 21" in problem for problem in problems)


def test_check_case_fails_a_kept_code_without_keep():
    case = standard_case(20.6, trim=45)
    problems = check_case(waves_of(case, 21, start_cycle=34, kept=21), case)
    assert any("TRIM with TEST low" in problem for problem in problems)


def test_check_case_fails_a_search_that_did_not_restart():
    rise = rising_edge(6) - ARM_LEAD
    case = Case("armed", offset_for(20.6), 45, windows_for(high=7e-6), arms=[(rise, PULSE)])
    problems = check_case(waves_of(case, 21, start_cycle=34), case)
    assert any("after the ARM restart" in problem for problem in problems)
    case = Case("armed", offset_for(20.6), 45, windows_for(high=7e-6), arms=[(rise, PULSE)])
    assert check_case(waves_of(case, 21, start_cycle=38), case) == []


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
    """A copy of the reset test's sources, with the kit's cell models written from the copy's RTL."""
    for name in RESET_TEST:
        if name == KIT_CELLS:
            continue
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if change:
        path = folder / "rtl/cfd_trim.sv"
        text = path.read_text()
        assert change[0] in text
        path.write_text(text.replace(*change))
    kitcell.write(folder / "rtl/cfd_trim.sv", KIT_VERILOG, folder / KIT_CELLS)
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


def test_reset_test_counts_a_valid_flag_without_reset(tmp_path):
    require_icarus()
    root = reset_tree(tmp_path / "tree", ("      kept_valid <= 1'b0;\n", ""))
    assert reset_test(root, tmp_path / "run")["unknowns"] > 0


def test_reset_test_counts_an_arm_toggle_without_reset(tmp_path):
    require_icarus()
    root = reset_tree(tmp_path / "tree", ("      arm_toggle <= 1'b0;", "      arm_toggle <= arm_toggle;"))
    assert reset_test(root, tmp_path / "run")["unknowns"] > 0


def test_reset_test_counts_a_clock_past_the_gate(tmp_path):
    require_icarus()
    gate = "  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(TEST), .GCLK(clock));"
    root = reset_tree(tmp_path / "tree", (gate, "  assign clock = CLK;"))
    assert reset_test(root, tmp_path / "run")["reset_failures"] > 0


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
