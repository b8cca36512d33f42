"""Small ngspice decks and their recorded logs."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from leida import spice  # noqa: E402

# A B-source power law that overflows on the first Newton iterate, so ngspice
# prints a range error and then recovers by dynamic gmin stepping.
RECOVERED = """* power law that overflows before gmin stepping
I1 0 a 1m
R1 a 0 1meg
B1 a 0 i = v(a)^104
.control
op
echo va = $&v(a)
.endc
.end
"""

DECKS = {
    "recovered_power": RECOVERED,
    "unknown_model": """* unknown model
V1 a 0 1
M1 a a 0 0 nomodel w=1u l=1u
R1 a 0 1k
.control
op
echo va = $&v(a)
.endc
.end
""",
    "unknown_subckt": """* unknown subcircuit
V1 a 0 1
X1 a 0 nosub
R1 a 0 1k
.control
op
echo va = $&v(a)
.endc
.end
""",
    "instance_ignored": """* resistor without a value
V1 a 0 1
R1 a 0
.control
op
echo va = $&v(a)
.endc
.end
""",
    "meas_failed": """* measurement out of interval
V1 a 0 sin(0 1 1k)
R1 a 0 1k
.control
tran 10u 1m
meas tran tcross when v(a)=5
echo tcross = $&tcross
.endc
.end
""",
    "op_aborted": """* loop of voltage sources
V1 a 0 1
V2 a 0 2
.control
op
echo va = $&v(a)
.endc
.end
""",
    "tran_aborted": """* transient timestep too small
V1 a 0 pwl(0 0 1n 1)
B1 b 0 v = v(a) > 0.5 ? 1e6 : -1e6
R1 b c 1
C1 c 0 1f
D1 c 0 dmod
.model dmod d(is=1e-30 n=0.01)
.options reltol=1e-9 abstol=1e-20 vntol=1e-15
.control
tran 1p 2n uic
meas tran vend find v(c) at=2n
echo vend = $&vend
.endc
.end
""",
    "vector_figure": """* divider swept in dc
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
dc V1 0 1 0.5
echo vb = $&v(b)
.endc
.end
""",
}


def main(work):
    for name, deck in DECKS.items():
        folder = Path(work) / name

        # Run the deck and keep its log whatever the check says
        try:
            spice.run(deck, folder)
            outcome = "passed"
        except spice.SpiceError as error:
            outcome = f"refused: {error}"
        target = HERE / f"spice_{name}.out"
        target.write_text((folder / "deck.out").read_text())
        print(f"{target.name}: {outcome}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: spice_logs.py WORK_FOLDER")
    main(sys.argv[1])
