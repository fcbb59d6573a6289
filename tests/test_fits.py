import json

import pytest

from niptac import fits


def tree(root):
    for name, text in {"xschem/bias.sch": "v {}\n", "xschem/div.sym": "K {}\n", "spice/niptac_core.sp": ".subckt x\n.ends\n",
                       "niptac/fit.py": "", "niptac/oscillator.py": "", "niptac/spice.py": "", "niptac/measure.py": "",
                       "niptac/fits.py": "", "niptac/logic.py": "unrelated\n", "xschem/xschemrc": "unrelated\n"}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def stamped(root, path):
    path.write_text(json.dumps({"corner": "tt", "source": {"stamp": fits.stamp(root)}}))
    return path


@pytest.mark.parametrize("corner", fits.CORNERS)
def test_committed_fit_matches_its_sources(corner):
    assert fits.stale(fits.CASES / f"fit_{corner}.json") == []


def test_stamp_names_each_changed_source(tmp_path):
    tree(tmp_path)
    fit = stamped(tmp_path, tmp_path / "fit_tt.json")
    assert fits.stale(fit, tmp_path) == []

    (tmp_path / "xschem/bias.sch").write_text("v {}\nC {opin.sym}\n")
    assert fits.stale(fit, tmp_path) == ["xschem/bias.sch"]
    (tmp_path / "xschem/ready.sch").write_text("v {}\n")
    (tmp_path / "spice/niptac_core.sp").unlink()
    assert fits.stale(fit, tmp_path) == ["spice/niptac_core.sp", "xschem/bias.sch", "xschem/ready.sch"]


def test_files_outside_the_sources_leave_the_stamp(tmp_path):
    tree(tmp_path)
    fit = stamped(tmp_path, tmp_path / "fit_tt.json")
    (tmp_path / "niptac/logic.py").write_text("changed\n")
    (tmp_path / "xschem/xschemrc").write_text("changed\n")
    assert fits.stale(fit, tmp_path) == []


def test_characterisation_code_is_a_source(tmp_path):
    tree(tmp_path)
    fit = stamped(tmp_path, tmp_path / "fit_tt.json")
    (tmp_path / "niptac/oscillator.py").write_text("changed\n")
    assert fits.stale(fit, tmp_path) == ["niptac/oscillator.py"]


@pytest.mark.parametrize("text", ["{}", '{"source": {}}', '{"source": {"stamp": "abc"}}', "[1, 2]", "not json",
                                  '{"source": {"stamp": {"sha256": "00", "files": []}}}'])
def test_fit_without_a_readable_stamp_fails(tmp_path, text):
    tree(tmp_path)
    path = tmp_path / "fit_tt.json"
    path.write_text(text)
    with pytest.raises(fits.StampError):
        fits.stale(path, tmp_path)


def test_missing_fit_or_sources_fail(tmp_path):
    with pytest.raises(fits.StampError):
        fits.stale(tmp_path / "fit_tt.json", tmp_path)
    with pytest.raises(fits.StampError):
        fits.stamp(tmp_path)


def test_whole_hash_is_checked(tmp_path):
    tree(tmp_path)
    fit = tmp_path / "fit_tt.json"
    recorded = fits.stamp(tmp_path)
    recorded["sha256"] = "0" * 64
    fit.write_text(json.dumps({"source": {"stamp": recorded}}))
    assert fits.stale(fit, tmp_path) == ["(whole stamp)"]
