"""Sized design record."""

import json
from dataclasses import asdict, dataclass
from pathlib import Path

from leida.sizing.bank import BankSizes
from leida.sizing.dac import DacSizes
from leida.sizing.opamp import OpampSizes


@dataclass(frozen=True)
class Sizes:
    design: str
    dac: DacSizes
    opamp: OpampSizes | None = None
    bank: BankSizes | None = None

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no sizes, run the sizing first")
        record = json.loads(path.read_text())
        opamp = OpampSizes.from_dict(record["opamp"]) if record.get("opamp") else None
        bank = BankSizes.from_dict(record["bank"]) if record.get("bank") else None
        return cls(design=record["design"], dac=DacSizes(**record["dac"]), opamp=opamp, bank=bank)
