import numpy as np
import pytest

from denvmod import model, plots
from denvmod.plots import PlotError


def record(folder):
    (folder / "origin.txt").write_text("commit 0000000\ncommand make pattern\nview model\n")


def test_missing_model_run_fails(tmp_path):
    record(tmp_path)
    with pytest.raises(PlotError):
        plots.model_s21(tmp_path)
    assert plots.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_missing_origin_fails(tmp_path):
    assert plots.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_ideal_states_give_the_ideal_beam(tmp_path, monkeypatch):
    record(tmp_path)
    ideal = 3.0 * model.ideal_elements()
    monkeypatch.setattr(plots, "model_s21", lambda out, corner="typical": ideal)
    (path,) = plots.plot_array(tmp_path, tmp_path)
    assert path.stat().st_size > 0
    elements = model.element_gains(ideal)
    level = model.pattern(elements, 4, np.array([30.0, 0.0]))
    assert level[0] == pytest.approx(0.0, abs=1e-9)
    assert level[1] < -10
