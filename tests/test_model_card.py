# ==============================================================================
# test_model_card.py   fitted parameter files against the model
# ==============================================================================
import json
import math

import pytest

from aboardmix import MeasurementError
from aboardmix.model_bench import model_deck
from aboardmix.model_card import model_parameters, read


def fitted():
    """Every fitted parameter of the model, each with its own value."""
    names = [name for name in model_parameters() if name != "lo_hold"]
    return {name: 1.0 + index / 10 for index, name in enumerate(names)}


def write(tmp_path, parameters, name="model_parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"corner": "tt", "parameters": parameters}))
    return path


def test_complete_file_reads_back(tmp_path):
    parameters = fitted()
    assert read(write(tmp_path, parameters)) == parameters
    assert "gm_rf" in parameters and "lo_hold" not in parameters


def test_empty_file_is_refused_by_name(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text("")
    with pytest.raises(MeasurementError, match="model_parameters.json is not valid JSON"):
        read(path)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"parameters": {"gm_rf": 0.02, ')
    with pytest.raises(MeasurementError, match="not valid JSON"):
        read(path)
    path.write_text('["gm_rf", 0.02]')
    with pytest.raises(MeasurementError, match="holds no parameters"):
        read(path)


def test_missing_key_is_named(tmp_path):
    parameters = fitted()
    del parameters["c_load"]
    with pytest.raises(MeasurementError, match=r"model_parameters.json: parameter c_load is missing"):
        read(write(tmp_path, parameters))


def test_extra_key_is_named(tmp_path):
    parameters = fitted()
    parameters["gm_lo"] = 0.01
    with pytest.raises(MeasurementError, match="parameter gm_lo is not one of the model's"):
        read(write(tmp_path, parameters))


@pytest.mark.parametrize("value", [None, "0.02", True])
def test_value_that_is_no_number_is_named(tmp_path, value):
    parameters = fitted()
    parameters["gm_rf"] = value
    with pytest.raises(MeasurementError, match="parameter gm_rf"):
        read(write(tmp_path, parameters))


def test_non_finite_value_is_named():
    parameters = fitted()
    parameters["r_load"] = math.inf
    with pytest.raises(MeasurementError, match="parameter r_load = inf is not a finite number"):
        model_deck(5e9, parameters, "")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        read(tmp_path / "absent.json")


def test_deck_carries_every_parameter():
    parameters = fitted()
    deck = model_deck(5e9, parameters, "")
    card = next(line for line in deck.splitlines() if line.startswith(".model mixer"))
    assert len(card.split()) == 3 + len(parameters)
    assert "gm_rf=" in card and "lo_hold" not in card
    del parameters["gm_rf"]
    with pytest.raises(MeasurementError, match="gm_rf is missing"):
        model_deck(5e9, parameters, "")
