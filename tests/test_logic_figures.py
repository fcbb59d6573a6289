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


def test_unlocked_cycles_count_every_low_cycle():
    # a record that never locks counts every cycle, however long
    assert logic.unlocked_cycles([0] * 5) == 5
    assert logic.unlocked_cycles([0] * 100000) == 100000
    assert logic.unlocked_cycles([1, 1, 0, 0, 1, 0, 1]) == 3
    assert logic.unlocked_cycles([0, 1, 1]) == 1
    assert logic.unlocked_cycles([1, 1, 1]) == 0


@pytest.mark.parametrize("locks", [[], [1, 2], [1, None], [0.5]])
def test_unlocked_cycles_refuse_garbled_records(locks):
    with pytest.raises((ValueError, TypeError)):
        logic.unlocked_cycles(locks)


def test_band_choice_keeps_the_larger_margin():
    # at level 0, band 7's room is min(128 x 1024 - 100 x 1280, 160 x 1024 - 128 x 1024) = 3072, band 6's
    # min(131072 - 95 x 1280, 170 x 1024 - 131072) = 9472 and band 8's min(131072 - 105 x 1280, ...) < 0
    counts = {7: (100, 160), 6: (95, 170), 8: (105, 150)}
    assert logic.band_choice(7, counts) == {"band": 6, "heat": 0}
    # the same margins the other way round
    counts = {7: (95, 170), 6: (105, 150), 8: (100, 160)}
    assert logic.band_choice(7, counts)["band"] == 7
    counts = {7: (100, 160), 6: (105, 150), 8: (95, 170)}
    assert logic.band_choice(7, counts)["band"] == 8


def test_band_choice_ties_keep_the_earlier_band():
    assert logic.band_choice(7, {7: (100, 160), 6: (100, 160), 8: (100, 160)})["band"] == 7
    assert logic.band_choice(7, {7: (105, 150), 6: (100, 160), 8: (100, 160)})["band"] == 6


def test_band_choice_reads_the_heat_from_the_search_band():
    # 644 x 1024 / 1024 passes the first limit exactly, 643 does not
    assert logic.band_choice(3, {3: (644, 1024)})["heat"] == 1
    assert logic.band_choice(3, {3: (643, 1024)})["heat"] == 0
    assert logic.band_choice(3, {3: (90, 160), 2: (120, 120)})["heat"] == 0
    assert logic.band_choice(0, {0: (100, 130), 1: (90, 120)}) == {"band": 0, "heat": 7}


@pytest.mark.parametrize("found, counts", [(7, {6: (95, 170)}), (7, {7: (100, 160), 9: (90, 150)}),
                                           (7, {7: (100,)}), (7, {7: (100, -1)}), (7, {7: (100, 160.0)}),
                                           (7, {7: (100, True)})])
def test_band_choice_refuses_garbled_counts(found, counts):
    with pytest.raises(ValueError):
        logic.band_choice(found, counts)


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
    names = [name for name in values if name.startswith(("KP_LIMIT_", "KI_BASE", "KI_STEP", "CAP_", "KI_MEAS", "RAMP_", "KP_STEP",
                                                         "HEAT_LIMIT_", "HOT_GAIN_", "COLD_GAIN_"))]
    assert len(names) == 39
    text = "".join((logic.ROOT / "rtl" / name).read_text() for name in ("niptac_trim.sv", "niptac_seq.sv", "niptac_band.sv"))
    for name in names:
        found = re.findall(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
        assert found == [values[name]], name


def record(failures):
    return {"failures": failures, "checks": 3, "cycles": 100, "cpu_s": 0.1, "note": "", "figures": {}}


def test_listed_misses_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("niptac:spec:row  a row\nlogic:nofit  a reason\n# comment\n")
    assert logic.listed_misses(pending) == {"nofit": "a reason"}


@pytest.mark.parametrize("line", ["logic:no_such_case  a reason", "logic:nofit"])
def test_listed_misses_refuse_unknown_cases_and_bare_keys(tmp_path, line):
    pending = tmp_path / "pending"
    pending.write_text(line + "\n")
    with pytest.raises(logic.LogicError):
        logic.listed_misses(pending)


def test_a_listed_case_is_printed_and_not_counted(capsys):
    records = {"nofit": record(["one", "two"]), "dead_ring": record(["three"]), "late_window": record([])}
    failures, cycles, _, absent, listed = logic.case_records(records, ["nofit", "dead_ring", "late_window", "wake_hot"],
                                                             "", misses={"nofit": "a reason"})
    assert (failures, listed, cycles) == (2, 1, 300)
    assert absent == ["wake_hot"]
    out = capsys.readouterr().out
    assert "nofit: listed miss" in out and "dead_ring: FAIL" in out and "wake_hot: no result" in out


def test_a_listed_case_that_passes_says_so(capsys):
    failures, _, _, _, listed = logic.case_records({"nofit": record([])}, ["nofit"], "", misses={"nofit": "a reason"})
    assert (failures, listed) == (0, 0)
    assert "listed as a miss" in capsys.readouterr().out
