# Mismatch record tests
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch_summary  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def test_known_mean_sigma_and_worst(tmp_path):
    path = write(tmp_path, [
        "spread_untrimmed,tt temp=27 sample 1,1.0,C,extracted\n",
        "spread_untrimmed,tt temp=27 sample 2,-3.0,C,extracted\n",
        "spread_untrimmed,tt temp=27 sample 3,2.0,C,extracted\n",
        "other_row,tt temp=27,50.0,C,extracted\n",
    ])
    summary = mismatch_summary.summarise(mismatch_summary.read_errors(path), 3)
    assert summary["mean_c"] == pytest.approx(0.0)
    assert summary["sigma_c"] == pytest.approx(math.sqrt(7.0))
    assert summary["worst_c"] == -3.0


def test_worst_is_taken_by_magnitude_in_either_order():
    assert mismatch_summary.summarise([2.5, -4.0], 2)["worst_c"] == -4.0
    assert mismatch_summary.summarise([-4.0, 2.5], 2)["worst_c"] == -4.0
    assert mismatch_summary.summarise([4.0, -2.5], 2)["worst_c"] == 4.0


def test_missing_garbled_or_short_input_fails(tmp_path):
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.read_errors(tmp_path / "absent.csv")
    garbled = write(tmp_path, ["spread_untrimmed,tt temp=27 sample 1,banana,C,extracted\n"])
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.read_errors(garbled)
    short = write(tmp_path, ["spread_untrimmed,tt temp=27 sample 1,1.0,C,extracted\n"])
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.summarise(mismatch_summary.read_errors(short), 100)
