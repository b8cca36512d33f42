# LEIDA

LEIDA (loop-filter estimation, integrator and DAC assembly) sizes continuous-time sigma-delta front ends on the SKY130 PDK. It writes the SPICE of every cell with its own netlister and the GDS with its own Magic leaf generators, compiler and tiler. It proves itself on the first stage of a third-order, 3-bit feedforward modulator (20 MHz clock, OSR 16), which the sign-off command `signoff` judges.

LEIDA synthesizes the proving case's loop, and the main feedback DAC of its first stage and the first integrator's opamp, with its constant-gm bias cell, are sized, drawn and signed off. The opamp meets its rows after extraction inside the first integrator as it will be built, also with every res_xhigh_po drifting by the model card's coefficient, which the sign-off header drops, and over 40 mismatch samples. The drawn input resistors, capacitor tuning banks and the first-stage top cell follow. `signoff/pending` lists every open item.

## Commands

You need two commands, both run from the repository root:

| Command | What it does |
|---|---|
| `make run` | Sizes the proving case in `designs/proving.toml` and draws it, extracting the opamp and sizing again until its wiring holds, and writes its loop record, sizing report, netlists, bench decks, leaf cells, DAC array and opamp (GDS, picture, datasheet and wiring) under `build/proving/` |
| `make test` | Runs the tests: first those that need no PDK and no EDA tool, then those that do, in two halves side by side |

Both commands first create `.venv/` and install the Python packages into it (NumPy, Matplotlib, KLayout's Python module, pytest and mpmath, from PyPI). `make test-unit` runs only the tests that need no PDK and no tool, in well under a minute. `make signoff` runs `signoff run signoff/frontend.toml` on what `make run` built. `make views` copies the built netlists, bench decks and opamp wiring over the committed ones after you change the sizing, because sign-off holds the committed views equal to the built ones. `LEIDA_JOBS=N` caps the workers of every pool.

## Tools

The project needs these tools on `PATH`, with the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `signoff` | Sign-off: DRC, LVS, extraction, the benches over corners and Monte Carlo, the planted faults. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. |
| Magic | Leaf cells from the PDK's device generators |
| ngspice | Device sweeps inside the sizing, and the test benches |
| KLayout (Python module) | Tiler, router, layout pictures and guard-ring check |
| Python 3.11 | LEIDA itself |

`.ci/run` checks for these tools, runs `make test` and `make run`, runs `signoff run signoff/frontend.toml` on the fresh build, and prints `signoff/pending` and the time of each stage.

## Repository

| Folder | Contents |
|---|---|
| `leida/` | The Python package in six layers (see the user guide): records, kit data and design inputs, cells and loop synthesis, sizing, netlister, layout and benches, the flow's steps, command line |
| `layout/leaf/` | Magic Tcl leaf generators |
| `layout/extract/` | Magic Tcl extraction of the opamp's wiring |
| `netlist/` | Committed schematics, written by `leida.netlist.writer` |
| `benches/` | Bench decks, written by `leida.benches`, and their scripts |
| `designs/` | Design inputs, with the opamp wiring that the proving case starts from (a copy of `build/proving/opamp_wiring.spice`) |
| `data/gmid/` | gm/ID tables of the kit's transistors, written by `data/gmid/generate.py` |
| `data/passives/` | res_xhigh_po and cap_mim_m3_1 values at the R and C corners and -40, 27 and 85 C in both of the kit's libraries, written by `data/passives/generate.py` |
| `signoff/` | `frontend.toml`, the locked `frontend.limits.toml` and `pending` |
| `tests/` | pytest; `tests/cases/` holds own inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` the planted faults |
| `doc/` | User guide and design-review table |

See `doc/user_guide.rst` for the flow, the opamp and the DAC, and `doc/design_review.rst` for the review findings and what covers each.
