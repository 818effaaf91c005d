# Readout curve tests
import json

import pytest

from tsense import readout


def test_pure_inverse_curve_has_known_answer():
    curve = [0.0, 900.0]
    assert readout.reading_c(3.0, curve) == pytest.approx(300.0 - 273.15)
    assert readout.reading_c(1.5, curve) > readout.reading_c(3.0, curve)


def test_inverse_of_the_curve():
    curve = [10.0, 880.0, 15.0]
    for celsius in (25.0, 85.0, 125.0):
        assert readout.reading_c(readout.log_ratio_at(celsius, curve), curve) == pytest.approx(celsius, abs=1e-6)


def test_trim_shift_sign_and_size():
    curve = [0.0, 900.0]
    log_ratio = 3.0
    # Raising VBIAS by 4.48% raises L and lowers the reading by about 12.9 C
    assert readout.trim_shift_c(1.0448, log_ratio, curve) == pytest.approx(300.0 / 1.0448 - 300.0)
    assert readout.trim_shift_c(0.958, log_ratio, curve) == pytest.approx(300.0 / 0.958 - 300.0)
    # An offset term shrinks the shift
    offset_curve = [20.0, 840.0]
    assert abs(readout.trim_shift_c(1.0448, 3.0, offset_curve)) < abs(readout.trim_shift_c(1.0448, 3.0, curve))


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        readout.reading_c(-1.0, [0.0, 900.0])
    with pytest.raises(readout.ReadoutError):
        readout.trim_shift_c(0.0, 3.0, [0.0, 900.0])
    missing = tmp_path / "none.json"
    with pytest.raises(readout.ReadoutError):
        readout.load_curve(missing)
    garbled = tmp_path / "bad.json"
    garbled.write_text(json.dumps({"coefficients": ["x"]}))
    with pytest.raises(readout.ReadoutError):
        readout.load_curve(garbled)


def test_shipped_curve_reads_room_temperature():
    curve = readout.load_curve()
    assert 2.0 < readout.log_ratio_at(27.0, curve) < 4.0
