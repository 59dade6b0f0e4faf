# ==============================================================================
# model_card.py   fitted model parameters, checked against the model
# ==============================================================================
import json
import math
import re
from pathlib import Path

from . import MeasurementError

MODEL = Path(__file__).resolve().parent.parent / "model" / "aboard_mixer.va"

# mode settings, never fitted
SETTINGS = {"lo_hold"}


def model_parameters(model=MODEL):
    """Names of the parameters that the Verilog-A model declares, in order."""
    try:
        text = Path(model).read_text()
    except OSError as error:
        raise MeasurementError(f"the model {model} cannot be read: {error}") from None
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.MULTILINE)
    if not names:
        raise MeasurementError(f"the model {model} declares no parameter")
    return names


def check(parameters, source, model=MODEL):
    """The fitted parameters as floats; a missing, extra or non-finite one is refused by name."""
    if not isinstance(parameters, dict):
        raise MeasurementError(f"{source}: the parameters are not a table of names and values")
    wanted = [name for name in model_parameters(model) if name not in SETTINGS]
    missing = [name for name in wanted if name not in parameters]
    extra = sorted(set(parameters) - set(wanted))
    if missing:
        raise MeasurementError(f"{source}: parameter {', '.join(missing)} is missing")
    if extra:
        raise MeasurementError(f"{source}: parameter {', '.join(extra)} is not one of the model's")
    checked = {}
    for name in wanted:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{source}: parameter {name} = {value!r} is not a finite number")
        checked[name] = float(value)
    return checked


def read(path, model=MODEL):
    """The checked parameters of a model_parameters.json that the model bench wrote."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or "parameters" not in data:
        raise MeasurementError(f"{path} holds no parameters")
    return check(data["parameters"], str(path), model)
