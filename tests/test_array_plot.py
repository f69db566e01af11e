import numpy as np
import pytest

from denvmod import array_plot, model
from denvmod.plots import PlotError


def record(folder):
    (folder / "origin.txt").write_text("commit 0000000\ncommand make pattern\nview model\n")


def test_missing_model_run_fails(tmp_path):
    record(tmp_path)
    with pytest.raises(PlotError):
        array_plot.model_s21(tmp_path)
    assert array_plot.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_missing_origin_fails(tmp_path):
    assert array_plot.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_ideal_states_give_the_ideal_beam(tmp_path, monkeypatch):
    record(tmp_path)
    ideal = 3.0 * model.ideal_elements()
    monkeypatch.setattr(array_plot, "model_s21", lambda out, corner="typical": ideal)
    (path,) = array_plot.plot_array(tmp_path, tmp_path)
    assert path.stat().st_size > 0
    elements = model.element_gains(ideal)
    level = model.pattern(elements, 4, np.array([30.0, 0.0]))
    assert level[0] == pytest.approx(0.0, abs=1e-9)
    assert level[1] < -10
