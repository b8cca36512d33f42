"""LEIDA command line."""

import argparse
import os
import sys

from leida import jobs
from leida.check import checked_design, realize_candidates
from leida.design import DesignError
from leida.outputs import Outputs, staged

STEPS = ["check", "realize", "system", "size", "netlist", "layout", "run", "bench"]


def log(message):
    print(message, flush=True)


def run_step(step, design, source, cells=None):
    """Run one step, or every step for run, into a staging copy of the design's folder.

    cells names the cells that the layout step draws, every drawn cell when None.
    """
    # Import the steps here, because KLayout and Matplotlib take a second to load and check needs neither
    from leida.flow import layout as layout_step
    from leida.flow import netlist as netlist_step
    from leida.flow import size as sizing_step
    from leida.flow import system as system_step
    from leida.flow import wiring as wiring_step

    final = Outputs.of(design.name)
    with staged(final) as outputs:
        if step in ("system", "run"):
            system_step.run(design, outputs, source, log)
        if step == "size":
            sizing_step.size(design, outputs, source, log)
        if step == "run":
            wiring_step.run(design, outputs, source, log)
        if step in ("netlist", "layout"):
            sizes = sizing_step.sizes(design, outputs, source, log)
            if step == "netlist":
                netlist_step.write(sizes, design, outputs, source, log)
            else:
                layout_step.build(sizes, design, outputs, source, log, cells)
    log(f"{step}: outputs in {final.root}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leida")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("design", help="design file, such as designs/proving.toml")
    parser.add_argument("--jobs", help=f"most workers of any pool (default ${jobs.VARIABLE} or every core)")
    parser.add_argument("--cells", help="comma-separated cells that layout draws again, the others kept as built")
    args = parser.parse_args(argv)
    cells = None
    if args.cells is not None:
        cells = [name for name in args.cells.split(",") if name]
        if args.step != "layout" or not cells:
            print("leida: --cells names one or more cells, and only for the layout step", file=sys.stderr)
            return 2

    # Check everything that the file decides before anything is written
    try:
        if args.jobs is not None:
            os.environ[jobs.VARIABLE] = str(jobs.parse(args.jobs, "--jobs"))
        jobs.cap()
        design = checked_design(args.design)
        log(f"design: {design.name}, order {design.loop.order}, {design.loop.quantizer_bits} bits, "
            f"OSR {design.loop.osr}, kit {design.kit}")
        realize_candidates(design, log if args.step == "realize" else None)
    except (DesignError, jobs.JobsError) as error:
        print(f"leida: {error}", file=sys.stderr)
        return 2
    if args.step in ("check", "realize"):
        return 0

    # Run the step
    try:
        if args.step == "bench":
            from leida.system import benchmark
            benchmark.run(design, log)
        else:
            run_step(args.step, design, args.design, cells)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"leida: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
