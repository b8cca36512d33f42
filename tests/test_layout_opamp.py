"""Opamp layout tests."""

import json
from pathlib import Path

from leida.sizing.opamp import OpampSizes

CASES = Path(__file__).resolve().parent / "cases"


def proving_opamp():
    """The proving case's sized opamp, as the case file holds it."""
    return OpampSizes.from_dict(json.loads((CASES / "proving_opamp.json").read_text())["opamp"])
