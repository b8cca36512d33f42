"""System step."""

from leida.report import system_section
from leida.system.synthesis import SystemDesign, write_record
from leida.system.targets import target_lines


def run(design, outputs, source, log=print):
    """Synthesize, scale and study the loop, then write its record and the report's system section."""
    log(f"system: {source}")
    designer = SystemDesign(design, log)
    log(f"system: RC x{designer.span_low:.3f} to x{designer.span_high:.3f} over the R and C corners and "
        f"{design.system.temp_min_c:g} to {design.system.temp_max_c:g} C, from ngspice runs of the kit's "
        "res_xhigh_po and cap_mim_m3_1")
    log(f"system: signal bin {designer.signal_bin} ({designer.signal_hz / 1e3:.2f} kHz), tuning bank "
        f"{designer.tuning.low:.2f} to {designer.tuning.high:.2f}, largest residual "
        f"{100 * designer.residual_max:.2f} %")
    log(f"system: R drift x{designer.drift_hot:.3f} hot and x{designer.drift_cold:.3f} cold after calibration, "
        "from ngspice runs of res_xhigh_po with the model card's coefficient on its body")
    log(f"system: the combined library of the sign-off header holds res_xhigh_po at "
        f"x{designer.signoff_drift_hot:.4f} hot and x{designer.signoff_drift_cold:.4f} cold")

    # Study every candidate and keep the one with the largest H_inf that holds the floor
    candidates = designer.study()
    for candidate in candidates:
        cells = ", ".join(f"{name} {cell['sndr_peak_db']:.1f}" if cell["sndr_peak_db"] is not None
                          else f"{name} unstable" for name, cell in candidate.cells.items())
        log(f"system: H_inf {candidate.h_inf:g}: {cells}; "
            f"{'meets the floor' if candidate.feasible else candidate.why}")
    chosen = designer.choose(candidates)
    log(f"system: chose H_inf {chosen.h_inf:g}, k0 {chosen.loop_filter.k0:+.6f}, peak SNDR "
        f"{chosen.cells['x1']['sndr_peak_db']:.1f} dB at nominal RC")

    # Find what the chosen loop needs of its opamps and set the sizing targets
    targets = designer.opamp_targets(chosen)
    search = targets["search"]
    log(f"system: loss of the study's opamp against ideal integrators at "
        f"{', '.join(f'{dbfs:g}' for dbfs in search['amplitudes_dbfs'])} dBFS: "
        + ", ".join(f"{name} {'unstable' if loss is None else f'{loss:.2f} dB'}"
                    for name, loss in search["study_opamp_loss_db"].items())
        + f"; the search runs at {targets['column']}, where the loss is largest")
    near, ideal = search["near_ideal_opamp"], search["ideal_peak_db"][targets["column"]]
    log(f"system: at {targets['column']} the ideal integrators peak at {ideal:.2f} dB and a {near['dc_gain_db']:g} dB, "
        f"{near['ugf_hz'] / 1e6:g} MHz opamp at {near['peak_db']:.2f} dB; every probe is held against that opamp")
    for line in target_lines(targets):
        log(f"system: {line}")
    log(f"system: the opamp search took {search['runs']} loop runs of at most {search['runs_max']}")
    record = designer.record(chosen)
    record["opamp_targets"] = targets
    log(f"system: peak SNDR {record['sndr_ideal_peak_db']:.1f} dB with ideal integrators and no noise")
    log(f"system: wrote {outputs.shown(write_record(record, outputs.loop))}")

    # Write the report
    section = system_section(designer, candidates, chosen, record, outputs.report, f"leida system {source}")
    target = outputs.report / "report.md"
    target.write_text(f"# Sizing report of {design.name}\n\n" + section)
    log(f"system: wrote {outputs.shown(target)}")
