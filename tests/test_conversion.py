import pytest

from cinder.conversion import Conversion, lost_decision, schedule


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
    # from idle the pre-run starts on the edge that takes start, 1098 cycles at 1024 codes
    assert first.end_edge - first.first_edge == 74 + 1088
    # back to back, one ramp-reset cycle comes first: 1099 cycles from result to result
    assert second.end_edge - first.end_edge == 1099
    assert third.first_edge - second.end_edge == 51


def test_ramp_length_is_clamped():
    long, short = schedule([Conversion(0.1, 2000), Conversion(0.1, 0)], reset_idle=1e-6)
    assert long.end_edge - long.first_edge == 74 + 1088
    assert short.end_edge - short.first_edge == 75
