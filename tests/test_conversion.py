import numpy as np
import pytest

from cinder.conversion import Conversion, decision_order, lost_decision, schedule


def result(**changes):
    values = dict(code=0, cds=0, over=False, under=False,
                  reset_in_window=True, signal_in_window=True)
    values.update(changes)
    conversion = Conversion(signal=0.0, ramp_len=64)
    conversion.results = values
    return conversion


def test_clean_dark_result_passes():
    assert lost_decision(result()) is None


def test_negative_dark_code_is_not_a_lost_decision():
    assert lost_decision(result(cds=-1, under=True)) is None


@pytest.mark.parametrize("changes", [
    dict(reset_in_window=False),
    dict(signal_in_window=False),
    dict(under=True, cds=0),
    dict(over=True, cds=3),
])
def test_lost_decisions_are_caught(changes):
    assert lost_decision(result(**changes))


@pytest.mark.parametrize("changes", [dict(cds=-1, under=True), dict(cds=1030, over=True)])
def test_clipped_result_fails_where_clipping_is_not_expected(changes):
    assert lost_decision(result(**changes)) is None
    assert lost_decision(result(**changes), clipped_ok=False)


def test_back_to_back_and_idle_schedule():
    conversions = schedule([Conversion(0.5, 1088), Conversion(0.256, 1024),
                            Conversion(0.02, 128, idle_before=2e-6)], reset_idle=2e-6)
    first, second, third = conversions
    # from idle the pre-run starts on the edge that takes start, 1100 cycles at 1024 codes
    assert first.ramp_end_edge - first.first_edge == 74 + 1088
    assert first.end_edge - first.first_edge == 76 + 1088
    # back to back, one ramp-reset cycle comes first: 1099 cycles from result to result
    assert second.end_edge - first.end_edge == 1099
    assert third.first_edge - second.end_edge == 51


def test_ramp_length_is_clamped():
    long, short = schedule([Conversion(0.1, 2000), Conversion(0.1, 0)], reset_idle=1e-6)
    assert long.end_edge - long.first_edge == 76 + 1088
    assert short.end_edge - short.first_edge == 77


def dark_with_crossings(reset_code, reset_delay, signal_code, signal_delay, early_glitch=None):
    """Waveforms of a dark conversion: the summing node rises through its
    balance at the given codes of each ramp, and cmp follows after its delays."""
    from cinder.bench import CYCLE
    from cinder.conversion import windows
    conversion = schedule([Conversion(0.0, 64)], reset_idle=1e-6)[0]
    conversion.results = {}
    spans = windows(conversion)
    t = np.arange(0, spans["signal"][1] + 1e-6, 2e-9)
    difference = np.full_like(t, -1e-3)
    cmp = np.zeros_like(t)
    for (start, stop), code, delay in ((spans["reset"], reset_code, reset_delay),
                                       (spans["signal"], signal_code, signal_delay)):
        crossing = start + code * CYCLE
        inside = (t >= start) & (t < stop)
        difference[inside] = (t[inside] - crossing) * 1e3
        cmp[(t >= crossing + delay) & (t < stop)] = 1.2
    if early_glitch is not None:
        cmp[(t >= early_glitch) & (t < early_glitch + 20e-9)] = 1.2
    return conversion, t, difference, cmp, spans


def kicked_dark(code, delay, window, after):
    """A dark conversion whose summing node is kicked above its balance for
    10 ns, after the start of a window."""
    conversion, t, difference, cmp, spans = dark_with_crossings(code, delay, code, delay)
    kick = spans[window][0] + after
    difference[(t >= kick) & (t < kick + 10e-9)] = 0.5e-3
    return conversion, t, difference, cmp


def test_real_decisions_pass_and_give_crossing_code_and_latency():
    conversion, t, difference, cmp, _ = dark_with_crossings(15, 1e-6, 15, 1e-6)
    assert decision_order(t, difference, cmp, 0.6, conversion) is None
    assert conversion.results["reset_crossing_code"] == pytest.approx(15, abs=0.1)
    assert conversion.results["latency_codes"] == pytest.approx(25 + 0.5, abs=0.1)


def test_comparator_that_ignores_its_input_is_caught():
    # cmp rises at a fixed time after each ramp starts, before the summing node crosses
    conversion, t, difference, cmp, spans = dark_with_crossings(30, -0.5e-6, 30, -0.5e-6)
    assert "before the summing node crossed" in decision_order(t, difference, cmp, 0.6, conversion)


def test_glitch_before_the_crossing_is_caught():
    conversion, t, difference, cmp, spans = dark_with_crossings(15, 1e-6, 15, 1e-6)
    _, _, _, glitched, _ = dark_with_crossings(15, 1e-6, 15, 1e-6, early_glitch=spans["signal"][0] + 100e-9)
    assert decision_order(t, difference, glitched, 0.6, conversion)


def test_bounce_of_the_falling_cmp_at_the_release_passes():
    conversion, t, difference, cmp, spans = dark_with_crossings(15, 1e-6, 15, 1e-6)
    start = spans["signal"][0]
    # cmp still falling from the reset decision, through its threshold twice
    cmp[(t >= start - 40e-9) & (t < start)] = 1.2
    cmp[(t >= start) & (t < start + 2e-9)] = 0.5
    cmp[(t >= start + 2e-9) & (t < start + 4e-9)] = 0.7
    cmp[(t >= start + 4e-9) & (t < start + 20e-9)] = 0.4
    assert decision_order(t, difference, cmp, 0.6, conversion) is None


def test_cmp_that_never_falls_is_caught():
    conversion, t, difference, cmp, spans = dark_with_crossings(15, 1e-6, 15, 1e-6)
    cmp[(t >= spans["signal"][0] - 40e-9) & (t < spans["signal"][1])] = 1.2
    assert "does not fall low in the signal" in decision_order(t, difference, cmp, 0.6, conversion)


@pytest.mark.parametrize("code, window, after", [(7, "signal", 2e-9), (15, "reset", 200e-9)])
def test_kick_before_the_crossing_passes(code, window, after):
    # a kick at the release, or one that falls back before the real crossing
    conversion, t, difference, cmp = kicked_dark(code, 1e-6, window, after)
    assert decision_order(t, difference, cmp, 0.6, conversion) is None
    assert conversion.results["reset_crossing_code"] == pytest.approx(code, abs=0.1)


def test_kick_does_not_hide_a_comparator_that_ignores_its_input():
    # a kick at the release, then cmp rising at a fixed time before the real crossing
    conversion, t, difference, cmp = kicked_dark(30, -0.5e-6, "reset", 2e-9)
    assert "fell back below its balance" in decision_order(t, difference, cmp, 0.6, conversion)


@pytest.mark.parametrize("reset_code, delay", [(1.0, 0.4e-6), (46, 0.6e-6), (23, 1.5e-6)])
def test_reset_crossing_outside_its_window_is_caught(reset_code, delay):
    conversion, t, difference, cmp, _ = dark_with_crossings(reset_code, delay, 15, delay)
    assert "reset crossing" in decision_order(t, difference, cmp, 0.6, conversion)


def test_comparator_still_high_at_the_crossing_is_caught():
    conversion, t, difference, cmp, spans = dark_with_crossings(15, 1e-6, 15, 1e-6)
    cmp[(t >= spans["signal"][0] - 100e-9) & (t < spans["signal"][0] + 15.5 * 40e-9)] = 1.2
    assert "still high when the summing node crosses in the signal" in decision_order(
        t, difference, cmp, 0.6, conversion)


def test_buffer_recovering_after_the_ramp_start_passes():
    conversion, t, difference, cmp, spans = dark_with_crossings(15, 1e-6, 15, 1e-6)
    cmp[(t >= spans["signal"][0] - 100e-9) & (t < spans["signal"][0] + 100e-9)] = 1.2
    assert decision_order(t, difference, cmp, 0.6, conversion) is None


@pytest.mark.parametrize("lead, caught", [(2.0, False), (4.0, True)])
def test_decision_may_lead_the_static_balance_by_three_codes(lead, caught):
    conversion, t, difference, cmp, _ = dark_with_crossings(15, -lead * 40e-9, 15, 1e-6)
    assert bool(decision_order(t, difference, cmp, 0.6, conversion)) is caught
