import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saldiv import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged(tmp_path, case):
    target = tmp_path / "merged.spice"
    merge.merge_file(CASES / case, target)
    return target.read_text().splitlines()


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_of_one_device_become_one_with_their_sums(tmp_path):
    lines = merged(tmp_path, "merge_fingers.spice")
    device = [line for line in lines if line.startswith("X0 ")]
    assert len(device) == 1
    assert device[0].split()[1:6] == ["OUT", "A", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = params(device[0])
    assert float(values["w"]) == pytest.approx(4.0)
    assert float(values["nf"]) == 2
    # X2 runs the other way round, so its source areas join the drain of X0
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["as"]) == pytest.approx(1.2)
    assert float(values["pd"]) == pytest.approx(3.8)
    assert float(values["ps"]) == pytest.approx(9.6)


def test_other_gates_dummies_and_passive_lines(tmp_path):
    lines = merged(tmp_path, "merge_fingers.spice")
    names = [line.split()[0] for line in lines if line.startswith(("X", "C"))]
    assert names == ["X0", "X3", "X4", "C0", "X5"]
    assert "X4 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8" in lines
    assert float(params(next(line for line in lines if line.startswith("X3 ")))["w"]) == pytest.approx(2.0)
    assert lines[0].startswith("*") and lines[-1] == ".ends"


def test_the_extracted_core_keeps_every_schematic_width():
    extracted = ROOT / "build" / "extracted" / "saldiv_core.spice"
    if not extracted.is_file():
        pytest.fail(f"missing {extracted}; run make extracted first")
    lines = merge.merge_lines(merge.logical_lines(extracted.read_text()))
    widths = sorted(float(params(line)["w"]) for line in lines if "fet_01v8" in line)
    assert widths == [10.0] * 4 + [12.0] * 4 + [14.0] * 2 + [16.0] * 2


@pytest.mark.parametrize("case, message", [
    ("merge_no_width.spice", "has no w"),
    ("merge_garbled.spice", "is not a number"),
    ("merge_no_subckt.spice", "no .subckt"),
    ("merge_missing.spice", "cannot read"),
])
def test_bad_input_fails(tmp_path, case, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge_file(CASES / case, tmp_path / "merged.spice")
