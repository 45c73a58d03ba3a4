"""params.json as the model reads it, with the keys the budget uses."""

import json
from pathlib import Path

from rxlane import characterise

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


class BudgetError(RuntimeError):
    pass


def committed(corner):
    return ROOT / "tests" / "cases" / f"params_{corner}.json"


def load(path):
    """Every key of the model's table present, of its kind and finite; the error names the file and the key."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise BudgetError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise BudgetError(f"{path}: not a params.json object")
    try:
        characterise.validate(params)
    except characterise.CharacterisationError as error:
        raise BudgetError(f"{path}: {error}") from None
    return params
