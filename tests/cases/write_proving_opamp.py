"""Proving opamp case."""

import json
import sys
from pathlib import Path

# Copy the opamp record of a sizing run into the test case
source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/proving/sizes.json")
target = Path(__file__).with_name("proving_opamp.json")
sizes = json.loads(source.read_text())
if not sizes.get("opamp") or not sizes.get("bank"):
    sys.exit(f"{source} holds no opamp or bank")
case = {"generated_by": f"tests/cases/write_proving_opamp.py from {source.name} of the proving case",
        "opamp": sizes["opamp"], "bank": sizes["bank"], "dac": sizes["dac"]}
target.write_text(json.dumps(case, indent=1) + "\n")
print(f"wrote {target} from {source}")
