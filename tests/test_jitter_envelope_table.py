import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("jitter_envelope", Path(__file__).parent.parent / "doc" / "jitter_envelope.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def case(jitter, ratio=13, place="lock", nominal=True):
    return {"ratio": ratio, "cal_temp": -40.0, "band": 5, "place": place, "kp": 3, "ki": 2, "nominal": nominal,
            "jitter_ps": jitter}


def write(base, name, cases):
    folder = base / name / "spec" / "jitter_envelope" / "tt"
    folder.mkdir(parents=True)
    (folder / "jitter_envelope.json").write_text(json.dumps({"cases": cases, "cpu_s": 12.0}))


def test_worst_and_lock_point_in_both_orders(tmp_path):
    write(tmp_path, "tt_27", [case(6.0), case(13.5, ratio=10, place="vhi", nominal=False), case(4.0, place="vlo")])
    write(tmp_path, "tt_-40", [case(13.5, ratio=10, place="vhi", nominal=False), case(6.0), case(4.0, place="vlo")])
    text = table.table(tmp_path)
    for temp in ("27", "-40"):
        block = text.split(f"   * - tt\n     - {temp}\n")[1].split("   * -")[0]
        assert "- 6.00\n     - 13.50\n     - 4.00" in block
        assert "missed, N = 10" in block and "vhi" in block


def test_missing_run_is_listed_as_failed(tmp_path):
    text = table.table(tmp_path)
    assert text.count("     - failed") == 9


def test_garbled_run_fails(tmp_path):
    folder = tmp_path / "ss_125" / "spec" / "jitter_envelope" / "ss"
    folder.mkdir(parents=True)
    (folder / "jitter_envelope.json").write_text("{\"cases\": [{\"ratio\": 13}]")
    with pytest.raises(table.TableError):
        table.table(tmp_path)
