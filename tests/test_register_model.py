import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from register_model import (CAL_FAIL, CODES, CTRL, FCW, FCW_ERR, FILT, LOL, REGA, REGT, STATUS, TRIM,  # noqa: E402
                            RegisterModel, accepts)


@pytest.mark.parametrize("address, data, taken", [
    (FCW, 0x8FF, False), (FCW, 0x900, True), (FCW, 0xC00, True), (FCW, 0xC01, False), (FCW, 0x1A00, False),
    (REGA, 511, False), (REGA, 512, True), (REGA, 6144, True), (REGA, 6145, False),
    (REGT, 832, False), (REGT, 833, True), (REGT, 62686, True), (REGT, 62687, False),
    (FILT, 0x2A3, True), (FILT, 0x3E3, True), (FILT, 0x293, False), (FILT, 0x2F3, False),
    (FILT, 0x2A2, False), (FILT, 0x1A3, False), (FILT, 0x6A3, False),
    (CTRL, 0xE5, True), (CTRL, 0x7D, False), (CTRL, 0x165, False),
    (TRIM, 0xF, True), (TRIM, 0x10, False),
    (STATUS, 0x1E, True), (STATUS, 0x1F, False), (STATUS, 0x3E, False), (STATUS, 0, True),
    (CODES, 0, False),
])
def test_rules_at_their_ends(address, data, taken):
    assert bool(accepts(address, data, gain_auto=False)) == taken


def test_gains_refused_while_calibration_owns_them():
    assert not accepts(REGA, 0x900, gain_auto=True)
    assert not accepts(REGT, 0x12C0, gain_auto=True)
    assert accepts(TRIM, 5, gain_auto=True)


def test_garbled_write_is_an_error():
    with pytest.raises(ValueError):
        accepts(FCW, 0x10000, gain_auto=False)
    with pytest.raises(ValueError):
        accepts(8, 0, gain_auto=False)


def test_refused_write_changes_nothing_and_sets_fcw_err():
    model = RegisterModel()
    assert model.clock((CTRL, 0x25)) is True
    assert model.clock((REGA, 0xBFF3)) is False
    assert model.values[REGA] == 0x800 and model.fcw_err
    assert model.check(STATUS, 0) == ["STATUS fcw_err reads 0, 1 expected"]
    assert model.clock((STATUS, FCW_ERR | 1)) is False and model.fcw_err
    assert model.clock((STATUS, FCW_ERR)) is True and not model.fcw_err


def test_read_backs():
    model = RegisterModel()
    model.clock((CTRL, 0xA4))
    model.clock((FILT, 0x1E3 | 0x200))
    assert model.values[CTRL] == 0x24 and model.values[FILT] == 0x3E3
    assert model.check(CTRL, 0x24) == [] and model.check(CTRL, 0xA4)
    assert model.check(CODES, 0x1234) == []


def test_calibration_copies_only_what_it_owns():
    model = RegisterModel()
    model.clock(None, 1, 3361, 5576, 9)
    assert (model.values[REGA], model.values[REGT], model.values[TRIM]) == (3361, 5576, 9)
    model.clock(None, 1, 100, 200, 3)
    assert model.values[REGA] == 3361
    model.clock((CTRL, 0x05), 1, 100, 200, 3)
    model.clock(None, 0, 100, 200, 3)
    assert (model.values[REGA], model.values[REGT], model.values[TRIM]) == (3361, 5576, 9)
    # the copy uses gain_auto as it was before the edge that clears it
    model = RegisterModel()
    model.clock((CTRL, 0x25), 1, 1000, 2000, 4)
    assert (model.values[REGA], model.values[TRIM]) == (1000, 4)


def test_sticky_bits_hold_until_cleared():
    model = RegisterModel()
    lost = ["STATUS 0x4 cleared without an accepted write of 1"]
    assert model.check(STATUS, CAL_FAIL | LOL) == []
    assert model.check(STATUS, LOL) == lost
    model.clock((STATUS, CAL_FAIL | 0x20))
    assert model.check(STATUS, FCW_ERR | LOL) == lost
    model.clock((STATUS, CAL_FAIL | FCW_ERR))
    assert model.check(STATUS, LOL) == []
    model.clock((STATUS, LOL))
    assert model.check(STATUS, 0) == []
    assert model.check(STATUS, 0x80)
