import pytest

from jambit.study import trim_rule
from jambit.study.trim_rule import CodeError


def taps(first=0.45, step=0.009):
    return [first + step * code for code in range(16)]


# CODE CHOICE

def test_code_with_least_offset_in_the_window():
    # window 0.35 to 0.65, centre 0.50; code 6 sits at 0.504
    choice = trim_rule.choose_code(taps(), 0.35, 0.65)
    assert choice.code == 6
    assert choice.offset == pytest.approx(0.004)
    assert choice.margin == pytest.approx(0.146)
    assert choice.reached


def test_margin_just_under_the_least_is_not_in_the_window():
    # only code 0 is near; 0.45 - 0.3501 = 99.9 mV
    levels = [0.45] + [0.9] * 15
    choice = trim_rule.choose_code(levels, 0.3501, 0.80)
    assert choice.code == 0
    assert not choice.reached
    assert choice.margin == pytest.approx(0.0999)


def test_margin_just_over_the_least_is_in_the_window():
    levels = [0.45] + [0.9] * 15
    choice = trim_rule.choose_code(levels, 0.3499, 0.80)
    assert choice.reached
    assert choice.code == 0


def test_unequal_offsets_in_both_orders():
    # codes 3 and 9 are inside; 9 is nearer the centre 0.50 in the first order
    levels = [0.2] * 16
    levels[3], levels[9] = 0.52, 0.505
    assert trim_rule.choose_code(levels, 0.35, 0.65).code == 9
    levels[3], levels[9] = 0.505, 0.52
    assert trim_rule.choose_code(levels, 0.35, 0.65).code == 3


def test_a_tie_goes_to_the_lower_code():
    levels = [0.2] * 16
    levels[4], levels[11] = 0.49, 0.51
    assert trim_rule.choose_code(levels, 0.35, 0.65).code == 4
    levels[4], levels[11] = 0.51, 0.49
    assert trim_rule.choose_code(levels, 0.35, 0.65).code == 4


def test_no_code_in_the_window_takes_the_largest_smaller_margin():
    # window 0.40 to 0.55: no code has 100 mV on both sides; 0.475 has 75 mV
    levels = [0.30 + 0.02 * code for code in range(16)]
    levels[5], levels[12] = 0.47, 0.475
    choice = trim_rule.choose_code(levels, 0.40, 0.55)
    assert not choice.reached
    assert choice.code == 12
    assert choice.margin == pytest.approx(0.075)
    levels[5], levels[12] = 0.475, 0.47
    assert trim_rule.choose_code(levels, 0.40, 0.55).code == 5


def test_a_centred_code_without_the_margin_is_not_reached():
    # half-window of 100 mV: code 6 is 4 mV off centre and 96 mV from an edge
    assert trim_rule.choose_code(taps(), 0.40, 0.60).reached is False


def test_code_choice_refuses_a_short_list_and_a_closed_window():
    with pytest.raises(CodeError, match="16 codes"):
        trim_rule.choose_code(taps()[:15], 0.35, 0.65)
    with pytest.raises(CodeError, match="no read window"):
        trim_rule.choose_code(taps(), 0.60, 0.50)
