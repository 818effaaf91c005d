# Mismatch record tests
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import mismatch_summary  # noqa: E402


def write_samples(tmp_path, readings):
    for sample, text in readings.items():
        folder = tmp_path / f"tt_temp_27_sample_{sample}"
        folder.mkdir()
        if text is not None:
            (folder / "post.log").write_text(text)
    return tmp_path


def test_known_mean_sigma_and_worst(tmp_path):
    folder = write_samples(tmp_path, {
        1: "log_ratio = 2.98\nreading_error_c = 1.0\n",
        2: "reading_error_c = -3.0\n",
        3: "reading_error_c = 2.0\n",
    })
    errors, failed = mismatch_summary.read_errors(folder, 3)
    assert failed == []
    summary = mismatch_summary.summarise(errors)
    assert summary["mean_c"] == pytest.approx(0.0)
    assert summary["sigma_c"] == pytest.approx(math.sqrt(7.0))
    assert summary["worst_c"] == -3.0


def test_worst_is_taken_by_magnitude_in_either_order():
    assert mismatch_summary.summarise({1: 2.5, 2: -4.0})["worst_c"] == -4.0
    assert mismatch_summary.summarise({1: -4.0, 2: 2.5})["worst_c"] == -4.0
    assert mismatch_summary.summarise({1: 4.0, 2: -2.5})["worst_c"] == 4.0


def test_a_sample_without_a_reading_is_listed_as_failed(tmp_path):
    folder = write_samples(tmp_path, {1: "reading_error_c = 1.0\n", 2: "ngspice stopped\n",
                                      3: None, 4: "reading_error_c = 2.0\n"})
    errors, failed = mismatch_summary.read_errors(folder, 5)
    assert sorted(errors) == [1, 4]
    assert failed == [2, 3, 5]


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.read_errors(tmp_path / "absent", 3)
    folder = write_samples(tmp_path, {1: "reading_error_c = banana\n"})
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.read_errors(folder, 1)
    with pytest.raises(mismatch_summary.SummaryError):
        mismatch_summary.summarise({1: 1.0})
