import pytest

from denvmod import post, weights


def write_log(folder, phases):
    lines = [f"{weights.name(weight)} = {phase}" for weight, phase in phases.items()]
    (folder / "run.log").write_text("\n".join(["Circuit: vga weights", *lines, ""]))


def ideal(reference=20.0):
    return {weight: reference + (180.0 if weight < 0 else 0.0) for weight in (13, *weights.WEIGHTS)}


def test_known_spread(tmp_path):
    phases = ideal()
    phases[5] += 1.5
    phases[-12] -= 0.75
    write_log(tmp_path, phases)
    assert weights.spread(tmp_path)["weight_phase_spread_deg"] == pytest.approx(1.5, abs=1e-9)


def test_negative_weights_are_taken_less_180(tmp_path):
    write_log(tmp_path, ideal())
    assert weights.spread(tmp_path)["weight_phase_spread_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.8, -2.5), (-2.5, 0.8)])
def test_worst_in_either_order(tmp_path, first, second):
    phases = ideal()
    phases[9] += first
    phases[-9] += second
    write_log(tmp_path, phases)
    assert weights.spread(tmp_path)["weight_phase_spread_deg"] == pytest.approx(2.5, abs=1e-9)


def test_wraps_across_180(tmp_path):
    phases = ideal(reference=179.0)
    phases[12] = -179.0
    write_log(tmp_path, phases)
    assert weights.spread(tmp_path)["weight_phase_spread_deg"] == pytest.approx(2.0, abs=1e-9)


def test_missing_phase_fails(tmp_path):
    phases = ideal()
    del phases[-5]
    write_log(tmp_path, phases)
    with pytest.raises(post.PostError, match="phase_deg_m5"):
        weights.spread(tmp_path)


def test_garbled_phase_fails(tmp_path):
    write_log(tmp_path, ideal())
    log = (tmp_path / "run.log").read_text().replace("phase_deg_p9 = 20.0", "phase_deg_p9 = nan")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(post.PostError, match="phase_deg_p9"):
        weights.spread(tmp_path)
