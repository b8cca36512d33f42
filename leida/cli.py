"""LEIDA command line."""

import argparse
import shutil
import sys
from pathlib import Path

from leida.design import DesignError, load_design

BUILD = Path("build")


def log(message):
    print(message, flush=True)


def sizes_path(design):
    return BUILD / design.name / "sizes.json"


def integrator_cap(design, source):
    """The first integrator's nominal bank from the scaled loop: R C = Ts / c1."""
    import json

    path = BUILD / design.name / "loop.json"
    if not path.is_file():
        log(f"size: {path} missing, running the system design first")
        system(design, source)
    record = json.loads(path.read_text())
    order = design.loop.order
    c1 = record["scaling"]["abcd"][0][order]
    cap = design.loop.clock_period_s / (c1 * design.frontend.input_resistor_ohm)
    log(f"size: first integrator c1 {c1:.4f} /Ts with {design.frontend.input_resistor_ohm / 1e3:g} kOhm "
        f"gives a {cap * 1e12:.3f} pF bank")
    return cap


def size(design, source):
    from leida.sizing.dac import size_dac
    from leida.sizing.opamp import size_opamp
    from leida.sizing.sizes import Sizes

    log(f"size: {source}")
    dac = size_dac(design, BUILD / design.name / "sizing", log)
    amplifier, _ = size_opamp(design, integrator_cap(design, source), BUILD / design.name / "sizing", log)
    sizes = Sizes(design=design.name, dac=dac, opamp=amplifier)
    sizes.write(sizes_path(design))
    log(f"size: wrote {sizes_path(design)}")
    return sizes


def load_or_size(design, source):
    from leida.sizing.sizes import Sizes

    if sizes_path(design).is_file():
        log(f"size: reusing {sizes_path(design)}")
        return Sizes.read(sizes_path(design))
    return size(design, source)


def netlist(design, source, sizes):
    from leida.benches import write_benches
    from leida.netlist.writer import write_all

    for path in write_all(sizes, BUILD / "netlist", source):
        log(f"netlist: wrote {path}")
    for path in write_benches(sizes, design.frontend.vcm_v, BUILD / "benches", source):
        log(f"bench: wrote {path}")


def layout(design, source, sizes):
    from leida.layout.compiler import dac_placement, pattern_table
    from leida.layout.leaves import build_leaves
    from leida.layout.tiler import ArrayTiler, read_leaf

    paths = build_leaves(sizes, design.kit_path, BUILD / "leaf", source, log)
    gds = BUILD / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(paths["dac_unit"], gds / "dac_unit.gds")
    log(f"layout: wrote {gds / 'dac_unit.gds'}")

    placement = dac_placement(sizes.dac.units, sizes.dac.subunits)
    leaves = {name: read_leaf(path, name) for name, path in paths.items() if name != "dac_unit"}
    tiler = ArrayTiler(placement, leaves, lambda unit: "dac_dummy" if unit is None else f"dac_unit_u{unit}")
    tiler.build()
    log(f"layout: wrote {tiler.write(gds / 'dac_array.gds')}")

    # Record the pattern and each unit's centroid error
    ring = tiler.ring_box
    lines = [f"# DAC array of {design.name}", "",
             f"Pattern, top row first (D is a dummy), {placement.rows} rows by {placement.columns} columns:", ""]
    lines += ["    " + row for row in pattern_table(placement)]
    lines += ["", f"Guard ring outer box: {ring.width():.2f} x {ring.height():.2f} um", "",
              "| Unit | Centroid error x (um) | Centroid error y (um) |", "|---|---|---|"]
    for unit, (dx, dy) in tiler.centroids().items():
        lines.append(f"| {unit} | {round(dx, 3) + 0.0:.3f} | {round(dy, 3) + 0.0:.3f} |")
    report = BUILD / design.name / "dac_array.md"
    report.write_text("\n".join(lines) + "\n")
    log(f"layout: wrote {report}")
    for row in pattern_table(placement):
        log(f"layout: pattern {row}")


def system(design, source):
    from leida.report import system_section
    from leida.system.synthesis import SystemDesign, write_record

    command = f"leida system {source}"
    log(f"system: {source}")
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
        log(f"system: H_inf {candidate.h_inf:g}: {cells}; {'meets the floor' if candidate.feasible else candidate.why}")
    chosen = designer.choose(candidates)
    log(f"system: chose H_inf {chosen.h_inf:g}, k0 {chosen.loop_filter.k0:+.6f}, peak SNDR "
        f"{chosen.cells['x1']['sndr_peak_db']:.1f} dB at nominal RC")
    record = designer.record(chosen)
    log(f"system: peak SNDR {record['sndr_ideal_peak_db']:.1f} dB with ideal integrators and no noise")
    path = write_record(record, BUILD / design.name / "loop.json")
    log(f"system: wrote {path}")

    report = BUILD / "report"
    section = system_section(designer, candidates, chosen, record, report, command)
    target = report / f"{design.name}.md"
    target.write_text(f"# Sizing report of {design.name}\n\n" + section)
    log(f"system: wrote {target}")


def realize(design):
    from leida.system import loopfilter, ntf

    loop = design.loop
    for h_inf in design.system.h_inf:
        transfer = ntf.synthesize(loop.order, loop.osr, h_inf, loop.quantizer_bits)
        loop_filter = loopfilter.realize(transfer, loop.excess_loop_delay)
        worst = loopfilter.check_pulse_response(loop_filter, transfer)
        log(f"realize: H_inf {h_inf:g}: k0 {loop_filter.k0:+.6f}, pulse response within {worst:.1e} "
            f"over {loopfilter.MATCH_SAMPLES} samples")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="leida")
    parser.add_argument("step", choices=["size", "netlist", "layout", "system", "realize", "bench", "run", "check"])
    parser.add_argument("design", help="design file, such as designs/proving.toml")
    args = parser.parse_args(argv)

    # Validate before anything is written
    try:
        design = load_design(args.design)
    except DesignError as error:
        print(f"leida: {error}", file=sys.stderr)
        return 2
    log(f"design: {design.name}, order {design.loop.order}, {design.loop.quantizer_bits} bits, "
        f"OSR {design.loop.osr}, kit {design.kit}")
    if args.step == "check":
        return 0

    try:
        if args.step == "size":
            size(design, args.design)
            return 0
        if args.step == "realize":
            realize(design)
            return 0
        if args.step == "bench":
            bench(design)
            return 0
        if args.step == "system":
            system(design, args.design)
            return 0
        if args.step == "run":
            system(design, args.design)
        sizes = size(design, args.design) if args.step == "run" else load_or_size(design, args.design)
        if args.step in ("netlist", "run"):
            netlist(design, args.design, sizes)
        if args.step in ("layout", "run"):
            layout(design, args.design, sizes)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"leida: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
