"""LEIDA command line."""

import argparse
import json
import os
import shutil
import sys

from leida import jobs
from leida.check import realize_candidates
from leida.design import DesignError, load_design
from leida.outputs import Outputs, staged

STEPS = ["check", "realize", "system", "size", "netlist", "layout", "run", "bench"]


def log(message):
    print(message, flush=True)


class Step:
    """One command on one design, writing into a staging copy of the design's folder."""

    def __init__(self, design, source, outputs, final):
        self.design = design
        self.source = source
        self.out = outputs
        self.final = final

    def shown(self, path):
        """The path that a written file will have once the step has finished."""
        return self.final.root / path.relative_to(self.out.root)

    def integrator_cap(self):
        """The first integrator's nominal bank from the scaled loop: R C = Ts / c1."""
        if not self.out.loop.is_file():
            log(f"size: {self.shown(self.out.loop)} missing, running the system design first")
            self.system()
        design = self.design
        try:
            record = json.loads(self.out.loop.read_text())
            c1 = float(record["scaling"]["abcd"][0][design.loop.order])
        except (ValueError, KeyError, IndexError, TypeError) as error:
            raise RuntimeError(f"{self.shown(self.out.loop)}: no scaled first coefficient ({error!r}), "
                               "run leida system again") from None
        cap = design.loop.clock_period_s / (c1 * design.frontend.input_resistor_ohm)
        log(f"size: first integrator c1 {c1:.4f} /Ts with {design.frontend.input_resistor_ohm / 1e3:g} kOhm "
            f"gives a {cap * 1e12:.3f} pF bank")
        return cap

    def size(self):
        from leida.sizing.dac import size_dac
        from leida.sizing.opamp import size_opamp
        from leida.sizing.sizes import Sizes

        log(f"size: {self.source}")
        dac = size_dac(self.design, self.out.sizing, log)
        amplifier, _ = size_opamp(self.design, self.integrator_cap(), self.out.sizing, log)
        sizes = Sizes(design=self.design.name, dac=dac, opamp=amplifier)
        sizes.write(self.out.sizes)
        log(f"size: wrote {self.shown(self.out.sizes)}")
        return sizes

    def sizes(self):
        from leida.sizing.sizes import Sizes

        if self.out.sizes.is_file():
            log(f"size: reusing {self.shown(self.out.sizes)}")
            return Sizes.read(self.out.sizes)
        return self.size()

    def netlist(self, sizes):
        from leida.benches import write_benches
        from leida.netlist.writer import write_all

        for path in write_all(sizes, self.out.netlist, self.source):
            log(f"netlist: wrote {self.shown(path)}")
        for path in write_benches(sizes, self.design.frontend.vcm_v, self.out.benches, self.source):
            log(f"bench: wrote {self.shown(path)}")

    def layout(self, sizes):
        from leida.layout.compiler import dac_placement, pattern_table
        from leida.layout.leaves import build_leaves
        from leida.layout.tiler import ArrayTiler, read_leaf

        paths = build_leaves(sizes, self.design.kit_path, self.out.leaf, self.source, log)
        gds = self.out.gds
        gds.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(paths["dac_unit"], gds / "dac_unit.gds")
        log(f"layout: wrote {self.shown(gds / 'dac_unit.gds')}")

        placement = dac_placement(sizes.dac.units, sizes.dac.subunits)
        leaves = {name: read_leaf(path, name) for name, path in paths.items() if name != "dac_unit"}
        tiler = ArrayTiler(placement, leaves, lambda unit: "dac_dummy" if unit is None else f"dac_unit_u{unit}")
        tiler.build()
        log(f"layout: wrote {self.shown(tiler.write(gds / 'dac_array.gds'))}")

        # Record the pattern and each unit's centroid error
        ring = tiler.ring_box
        lines = [f"# DAC array of {self.design.name}", "",
                 f"Pattern, top row first (D is a dummy), {placement.rows} rows by {placement.columns} columns:", ""]
        lines += ["    " + row for row in pattern_table(placement)]
        lines += ["", f"Guard ring outer box: {ring.width():.2f} x {ring.height():.2f} um", "",
                  "| Unit | Centroid error x (um) | Centroid error y (um) |", "|---|---|---|"]
        for unit, (dx, dy) in tiler.centroids().items():
            lines.append(f"| {unit} | {round(dx, 3) + 0.0:.3f} | {round(dy, 3) + 0.0:.3f} |")
        self.out.dac_array.write_text("\n".join(lines) + "\n")
        log(f"layout: wrote {self.shown(self.out.dac_array)}")
        for row in pattern_table(placement):
            log(f"layout: pattern {row}")

    def system(self):
        from leida.report import system_section
        from leida.system.synthesis import SystemDesign, write_record

        design = self.design
        log(f"system: {self.source}")
        designer = SystemDesign(design, log)
        log(f"system: RC x{designer.span_low:.3f} to x{designer.span_high:.3f} over the R and C corners and "
            f"{design.system.temp_min_c:g} to {design.system.temp_max_c:g} C, from ngspice runs of the kit's "
            "res_xhigh_po and cap_mim_m3_1")
        log(f"system: signal bin {designer.signal_bin} ({designer.signal_hz / 1e3:.2f} kHz), tuning bank "
            f"{designer.tuning.low:.2f} to {designer.tuning.high:.2f}, largest residual "
            f"{100 * designer.residual_max:.2f} %")
        log(f"system: R drift x{designer.drift_hot:.3f} hot and x{designer.drift_cold:.3f} cold after calibration, "
            "from ngspice runs of res_xhigh_po in the kit's ngspice library")
        log(f"system: the combined library of the sign-off header holds res_xhigh_po at "
            f"x{designer.signoff_drift_hot:.4f} hot and x{designer.signoff_drift_cold:.4f} cold")
        candidates = designer.study()
        for candidate in candidates:
            cells = ", ".join(f"{name} {cell['sndr_peak_db']:.1f}" if cell["sndr_peak_db"] is not None
                              else f"{name} unstable" for name, cell in candidate.cells.items())
            log(f"system: H_inf {candidate.h_inf:g}: {cells}; "
                f"{'meets the floor' if candidate.feasible else candidate.why}")
        chosen = designer.choose(candidates)
        log(f"system: chose H_inf {chosen.h_inf:g}, k0 {chosen.loop_filter.k0:+.6f}, peak SNDR "
            f"{chosen.cells['x1']['sndr_peak_db']:.1f} dB at nominal RC")
        record = designer.record(chosen)
        log(f"system: peak SNDR {record['sndr_ideal_peak_db']:.1f} dB with ideal integrators and no noise")
        log(f"system: wrote {self.shown(write_record(record, self.out.loop))}")

        section = system_section(designer, candidates, chosen, record, self.out.report,
                                 f"leida system {self.source}")
        target = self.out.report / "report.md"
        target.write_text(f"# Sizing report of {design.name}\n\n" + section)
        log(f"system: wrote {self.shown(target)}")


def bench(design):
    import time

    from leida.system import loopfilter, ntf
    from leida.system.loop import LoopSetup, Opamp, simulate

    loop = design.loop
    transfer = ntf.synthesize(loop.order, loop.osr, design.system.h_inf[len(design.system.h_inf) // 2],
                              loop.quantizer_bits)
    loop_filter = loopfilter.realize(transfer, loop.excess_loop_delay)
    opamp = Opamp.from_figures(design.system.opamp_dc_gain_db, design.system.opamp_ugf_hz, loop.clock_hz)
    clocks = 2**14
    for name, setup in (("ideal integrators", LoopSetup(loop_filter, levels=loop.levels)),
                        ("finite-gain, finite-GBW integrators", LoopSetup(loop_filter, levels=loop.levels,
                                                                          opamp=opamp))):
        start = time.perf_counter()
        result = simulate(setup, 0.5 * (loop.levels - 1), 127, clocks, 1)
        elapsed = time.perf_counter() - start
        log(f"bench: {name}: {result.clocks} clocks in {elapsed:.2f} s, {result.clocks / elapsed:.0f} clocks/s "
            f"on one thread")


def run_step(step, design, source):
    final = Outputs.of(design.name)
    with staged(final) as outputs:
        work = Step(design, source, outputs, final)
        if step == "system":
            work.system()
            return
        if step == "size":
            work.size()
            return
        if step == "run":
            work.system()
        sizes = work.size() if step == "run" else work.sizes()
        if step in ("netlist", "run"):
            work.netlist(sizes)
        if step in ("layout", "run"):
            work.layout(sizes)
    log(f"{step}: outputs in {final.root}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leida")
    parser.add_argument("step", choices=STEPS)
    parser.add_argument("design", help="design file, such as designs/proving.toml")
    parser.add_argument("--jobs", help=f"most workers of any pool (default ${jobs.VARIABLE} or every core)")
    args = parser.parse_args(argv)

    # Check everything that the file decides before anything is written
    try:
        if args.jobs is not None:
            os.environ[jobs.VARIABLE] = str(jobs.parse(args.jobs, "--jobs"))
        jobs.cap()
        design = load_design(args.design)
        log(f"design: {design.name}, order {design.loop.order}, {design.loop.quantizer_bits} bits, "
            f"OSR {design.loop.osr}, kit {design.kit}")
        realize_candidates(design, log if args.step == "realize" else None)
    except (DesignError, jobs.JobsError) as error:
        print(f"leida: {error}", file=sys.stderr)
        return 2
    if args.step in ("check", "realize"):
        return 0

    try:
        if args.step == "bench":
            bench(design)
        else:
            run_step(args.step, design, args.design)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"leida: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
