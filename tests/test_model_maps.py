import math

import pytest

from argontone import model_maps, trim


def write_map(path, f0_mid=1.2e6, drift=(0.01, -0.02), skip=None, extra=""):
    """A map with f0 following the trim's law at 27 C, and fixed shares at -40 and 95 C."""
    shares = {-40.0: 1 + drift[0], 27.0: 1.0, 95.0: 1 + drift[1]}
    lines = ["temp_c,code,f0_hz,gain"]
    for temp, share in shares.items():
        for code in trim.CODES:
            if (temp, code) == skip:
                continue
            lines.append(f"{temp:g},{code},{trim.predicted_f0(f0_mid, code) * share:.7g},0.66")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_trim_over_a_map_finds_the_law_code(tmp_path):
    f0 = model_maps.read_map(write_map(tmp_path / "maps.csv"))
    result = model_maps.trimmed(f0)
    assert result["code"] == trim.production_code(1.2e6)
    assert result["f0_hz"] == pytest.approx(trim.predicted_f0(1.2e6, result["code"]), rel=1e-6)
    assert abs(result["error_pct"]) < 0.71


@pytest.mark.parametrize("drift, worst, temp", [((0.01, -0.02), 2.0, 95.0), ((-0.02, 0.01), 2.0, -40.0)])
def test_drift_is_the_larger_of_unequal_ends_in_either_order(tmp_path, drift, worst, temp):
    result = model_maps.trimmed(model_maps.read_map(write_map(tmp_path / "maps.csv", drift=drift)))
    assert result["drift_pct"] == pytest.approx(worst, rel=1e-4)
    assert result["drift_temp_c"] == temp


def test_slow_part_trims_up(tmp_path):
    result = model_maps.trimmed(model_maps.read_map(write_map(tmp_path / "maps.csv", f0_mid=1.0e6)))
    assert result["code"] > 32
    assert result["f0_hz"] == pytest.approx(trim.TARGET_HZ, rel=0.01)


def test_missing_code_fails(tmp_path):
    with pytest.raises(model_maps.MapError):
        model_maps.read_map(write_map(tmp_path / "maps.csv", skip=(95.0, 17)))


@pytest.mark.parametrize("extra", ["27,3,garbled,0.66\n", "27,64\n", "27,5,1.2e6,0.66\n", "27,8,-1.2e6,0.66\n",
                                   "27,9,nan,0.66\n", "27,64,1.2e6,0.66\n"])
def test_garbled_or_repeated_line_fails(tmp_path, extra):
    with pytest.raises(model_maps.MapError):
        model_maps.read_map(write_map(tmp_path / "maps.csv", extra=extra))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_maps.MapError):
        model_maps.read_map(tmp_path / "none.csv")


def test_known_map_is_read_exactly(tmp_path):
    f0 = model_maps.read_map(write_map(tmp_path / "maps.csv"))
    assert f0[27.0][32] == pytest.approx(1.2e6)
    assert f0[27.0][0] == pytest.approx(1.2e6 * math.sqrt(36 / 68), rel=1e-6)


def test_circuit_record_is_read(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner_temp_c": -40.0, "circuit_f0_hz": {"0": 7.5e5, "32": 1.04e6, "63": 1.25e6}}')
    temp, f0 = model_maps.read_circuit(path)
    assert temp == -40.0
    assert f0 == {0: 7.5e5, 32: 1.04e6, 63: 1.25e6}


@pytest.mark.parametrize("text", ["", "{}", '{"corner_temp_c": 27, "circuit_f0_hz": {"x": 1}}'])
def test_missing_or_garbled_circuit_record_fails(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(model_maps.MapError):
        model_maps.read_circuit(path)
