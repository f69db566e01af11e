import numpy as np
import pytest

from denvmod import measure, stability, states

FREQUENCIES = np.geomspace(1e9, 60e9, 9)


def write_sweeps(folder, s11=0.0, s21=0.0, s12=0.0, s22=0.0, changes=None, frequencies=FREQUENCIES):
    """Sixteen flat sweeps; changes[(state, index)] = (s11, s21, s12, s22) at one point."""
    changes = changes or {}
    names = " frequency" + "".join(f" {v} {v}" for v in states.PORT_VECTORS)
    for state in range(16):
        rows = []
        for index, frequency in enumerate(frequencies):
            values = changes.get((state, index), (s11, s21, s12, s22))
            rows.append(f"{frequency:.10e} " + " ".join(f"{complex(v).real:.9e} {complex(v).imag:.9e}"
                                                       for v in values))
        (folder / f"wide_{state:02d}.txt").write_text(names + "\n" + "\n".join(rows) + "\n")


def test_matched_attenuator(tmp_path):
    # s11 = s22 = 0 leaves mu = 1 / |s12 s21|, 4 for a 6 dB pad
    write_sweeps(tmp_path, s21=0.5, s12=0.5)
    assert stability.figures(tmp_path)["mu_min"] == pytest.approx(4.0, rel=1e-6)


def test_unilateral_stage(tmp_path):
    # s12 = 0 leaves mu = 1 / |s22| whatever s11 and s21 are
    write_sweeps(tmp_path, s11=0.6j, s21=5.0, s22=-0.8)
    assert stability.figures(tmp_path)["mu_min"] == pytest.approx(1.25, rel=1e-6)


def test_active_output_is_below_one(tmp_path):
    write_sweeps(tmp_path, s11=0.3, s21=3.0, s22=1.05)
    assert stability.figures(tmp_path)["mu_min"] == pytest.approx(1 / 1.05, rel=1e-6)


def test_feedback_lowers_mu(tmp_path):
    # delta = 0.06 - 0.2 = -0.14, mu = 0.96 / (|0.3 + 0.028| + 0.2) = 1.8182, against 1 / 0.3 without s12
    write_sweeps(tmp_path, s11=0.2, s21=4.0, s12=0.05, s22=0.3)
    assert stability.figures(tmp_path)["mu_min"] == pytest.approx(0.96 / 0.528, rel=1e-6)


@pytest.mark.parametrize("first, second", [((3, 2), (11, 7)), ((11, 7), (3, 2))])
def test_worst_state_and_frequency(tmp_path, first, second):
    # 1 / 0.9 at the first point, 1 / 0.95 at the second, so the second is the worst
    changes = {first: (0, 0, 0, 0.9), second: (0, 0, 0, 0.95)}
    write_sweeps(tmp_path, s22=0.5, changes=changes)
    result = stability.figures(tmp_path)
    assert result["mu_min"] == pytest.approx(1 / 0.95, rel=1e-6)
    assert result["mu_min_state"] == second[0]
    assert result["mu_min_ghz"] == pytest.approx(FREQUENCIES[second[1]] / 1e9, rel=1e-6)


def test_missing_state_fails(tmp_path):
    write_sweeps(tmp_path, s22=0.5)
    (tmp_path / "wide_09.txt").unlink()
    with pytest.raises(measure.MeasurementError, match="state 9"):
        stability.figures(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, s22=0.5)
    path = tmp_path / "wide_04.txt"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(measure.MeasurementError, match="wide_04"):
        stability.figures(tmp_path)


def test_not_a_number_fails(tmp_path):
    write_sweeps(tmp_path, s22=0.5, changes={(6, 4): (0, 0, 0, complex("nan"))})
    with pytest.raises(measure.MeasurementError, match="state 6"):
        stability.figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    write_sweeps(tmp_path, s22=0.5, frequencies=np.geomspace(1e9, 40e9, 9))
    with pytest.raises(measure.MeasurementError, match="does not cover"):
        stability.figures(tmp_path)
