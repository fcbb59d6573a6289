from pathlib import Path

import pytest

from niptac import logic

CASES = Path(__file__).resolve().parent / "cases"


def test_unreset_copy_ties_off_one_reset(tmp_path):
    source = CASES / "netlist_ratio_registers.v"
    copy = logic.unreset_copy(source, tmp_path / "unreset.v")
    lines = copy.read_text().splitlines()
    assert lines[0].startswith("// deliberate test bug")
    original = source.read_text().splitlines()
    changed = [(before, after) for before, after in zip(original, lines[1:]) if before != after]
    assert changed == [("    .RESET_B(rst_n)", "    .RESET_B(1'b1)")]
    # the set register before it keeps its pins
    assert ".SET_B(rst_n)" in copy.read_text()


def test_unreset_copy_needs_a_reset_register(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text((CASES / "netlist_ratio_registers.v").read_text().replace("dfrtp_1", "dfxtp_1"))
    with pytest.raises(logic.LogicError):
        logic.unreset_copy(netlist, tmp_path / "unreset.v")
