import math

import pytest

from niptac import logic


def test_largest_error_either_sign_and_order():
    assert logic.largest_error([1e-9, -3e-9, None, 2e-9]) == 3e-9
    assert logic.largest_error([2e-9, None, -3e-9, 1e-9]) == 3e-9
    assert logic.largest_error([None, 4e-9, -3e-9]) == 4e-9


@pytest.mark.parametrize("errors", [[], [None, None], [1e-9, math.nan], [1e-9, "2e-9"]])
def test_largest_error_refuses_garbled_records(errors):
    with pytest.raises(ValueError):
        logic.largest_error(errors)


def test_lock_drops():
    assert logic.lock_drops([1, 1, 0, 0, 1, 0, 1]) == 2
    assert logic.lock_drops([0, 1, 1]) == 0
    assert logic.lock_drops([1, 0]) == 1
    with pytest.raises(ValueError):
        logic.lock_drops([1, 2])


def test_relock_lock_later_than_settling():
    # settled from edge 3, lock from edge 7
    errors = [None, 5e-9, 300e-12, 100e-12, -50e-12, 10e-12, 0.0, 0.0, 0.0]
    locks = [0, 0, 0, 0, 0, 0, 0, 1, 1]
    assert logic.relock_cycles(errors, locks) == 7


def test_relock_settling_later_than_lock():
    # a swing over 200 ps at edge 5, after lock at edge 2
    errors = [None, 1e-9, 100e-12, 50e-12, 0.0, -250e-12, 0.0, 0.0]
    locks = [0, 0, 1, 1, 1, 1, 1, 1]
    assert logic.relock_cycles(errors, locks) == 6
    # the same swing with the other sign
    errors[5] = 250e-12
    assert logic.relock_cycles(errors, locks) == 6


def test_relock_counts_the_lock_that_holds():
    errors = [0.0] * 8
    locks = [0, 1, 1, 0, 0, 1, 1, 1]
    assert logic.relock_cycles(errors, locks) == 5


def test_relock_threshold_is_200_ps():
    locks = [1, 1, 1]
    assert logic.relock_cycles([0.0, 199e-12, 0.0], locks) == 0
    assert logic.relock_cycles([0.0, 201e-12, 0.0], locks) == 2


def test_relock_none_when_the_record_ends_early():
    assert logic.relock_cycles([0.0, 0.0], [0, 0]) is None
    assert logic.relock_cycles([0.0, 1e-9], [1, 1]) is None


@pytest.mark.parametrize("errors, locks", [([], []), ([0.0], [1, 1]), ([math.nan], [1]), ([0.0], [3])])
def test_relock_refuses_garbled_records(errors, locks):
    with pytest.raises(ValueError):
        logic.relock_cycles(errors, locks)


def test_rtl_holds_the_constants_of_the_trim_rule():
    import re
    import subprocess
    import sys

    printed = subprocess.run([sys.executable, "-m", "niptac.trim"], capture_output=True, text=True, check=True).stdout
    values = dict(re.findall(r"(?m)^(\w+) = (\d+)$", printed))
    names = [name for name in values if name.startswith(("KP_LIMIT_", "KI_BASE", "KI_STEP", "KI_MEAS", "RAMP_", "KP_STEP"))]
    assert len(names) == 14
    text = (logic.ROOT / "rtl" / "niptac_trim.sv").read_text() + (logic.ROOT / "rtl" / "niptac_seq.sv").read_text()
    for name in names:
        found = re.findall(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
        assert found == [values[name]], name
