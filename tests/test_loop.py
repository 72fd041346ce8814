import numpy as np
import pytest

from alsring import loop
from alsring.measure import MeasureError


@pytest.mark.parametrize("slope", [0.0, 0.049, -0.049])
def test_settled_run_prints_spe(slope):
    assert loop.static_error_figure(-30e-12, slope) == ("spe_ps", pytest.approx(-30.0))


@pytest.mark.parametrize("slope", [0.051, -0.051, 0.41, -0.41])
def test_unsettled_run_leaves_spe_unprinted(slope):
    name, value = loop.static_error_figure(-102.7e-12, slope)
    assert name != "spe_ps"
    assert value == pytest.approx(-102.7)


def test_static_error_figure_rejects_nan():
    with pytest.raises(MeasureError):
        loop.static_error_figure(float("nan"), 0.0)
    with pytest.raises(MeasureError):
        loop.static_error_figure(0.0, float("nan"))


def test_model_response_starts_at_the_step():
    response, reason = loop.model_response(None, 32, 0.36 * 800e6, 800e6, 0.91, 1e-9, 40)
    assert reason is None
    assert response.shape == (40,)
    assert response[0] == pytest.approx(1e-9)
    assert abs(response[-1]) < 0.5e-9


def test_model_response_refuses_params_of_another_grade(tmp_path):
    from alsring import model
    path = tmp_path / "params.toml"
    model.Params(n=16, kvco=0.36 * 400e6, f0=400e6).save(path)
    response, reason = loop.model_response(path, 32, 0.36 * 800e6, 800e6, 0.91, 1e-9, 40)
    assert response is None and "16" in reason
