# ============================================================================
# test_trim.py  logic code rule, one-point trim and centring
# ============================================================================
import pytest

from tsense import trim


@pytest.mark.parametrize("count, offset, code", [
    (100, 0, 100), (100, 5, 105), (100, -3, 97),
    (0, 7, 0), (256, -9, 255), (2, -10, 1), (250, 20, 254), (255, 0, 254),
])
def test_logic_code(count, offset, code):
    assert trim.logic_code(count, offset) == code


@pytest.mark.parametrize("count, offset", [(257, 0), (-1, 0), (10, 128), (10, -129)])
def test_logic_code_rejects(count, offset):
    with pytest.raises(ValueError):
        trim.logic_code(count, offset)


def test_transfer_round_trip():
    transfer = trim.Transfer(origin_c=-76.0, c_per_code=0.9, trim_c=27.0)
    assert transfer.temperature(transfer.code(42.0)) == pytest.approx(42.0)
    assert transfer.code(27.0) == pytest.approx(103 / 0.9)


def test_offset_and_error_signs():
    transfer = trim.Transfer(origin_c=-76.0, c_per_code=1.0, trim_c=27.0)
    # Raw code reads 3 codes low at the trim point
    offset = trim.offset_for(100, transfer)
    assert offset == 3
    # A gain 2% high: 165 C above the origin reads 2% far
    raw = [round(1.02 * (t + 76)) - 3 for t in (-40.0, 125.0)]
    errors = trim.errors([-40.0, 125.0], raw, transfer, offset)
    assert errors[0] == pytest.approx(0.72, abs=0.6)
    assert errors[1] == pytest.approx(4.02, abs=0.6)
    assert errors[1] > 0 > errors[0] - 1.5


def test_offset_out_of_range_fails():
    with pytest.raises(ValueError):
        trim.offset_for(255, trim.WIDE)
    with pytest.raises(ValueError):
        trim.offset_for(0, trim.WIDE)


def test_choose_centre_from_a_line():
    # Each centring step lowers the reading by 20 codes; code 16 reads 168
    codes = {trim_code: 168 - 20 * (trim_code - 16) for trim_code in (8, 16, 24)}
    codes = {key: value if 1 <= value <= 254 else 255 for key, value in codes.items()}
    assert trim.choose_centre(codes) == 18
    reversed_order = dict(reversed(list(codes.items())))
    assert trim.choose_centre(reversed_order) == 18


def test_choose_centre_from_one_reading_uses_the_design_step():
    assert trim.choose_centre({10: 255, 16: 168, 22: 0}) == 18
    assert trim.choose_centre({10: 255, 16: 88, 22: 0}) == 14


def test_choose_centre_needs_a_reading():
    with pytest.raises(ValueError):
        trim.choose_centre({0: 255, 31: 0})
