"""Sizing report."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from leida.system.spectrum import power_spectrum  # noqa: E402
from leida.system.synthesis import SAMPLES, SEED  # noqa: E402


def study_cell(cell, floor_db):
    """One cell of the study table, marked when it is unstable or under the SNDR floor."""
    if cell["stable_to_dbfs"] is None or cell["sndr_peak_db"] is None:
        return "unstable"
    text = f"{cell['sndr_peak_db']:.1f}"
    if cell["sndr_peak_db"] < floor_db:
        text += f", under the {floor_db:g} dB floor"
    return text if cell["stable"] else f"{text} (stable only to {cell['stable_to_dbfs']:g} dBFS)"


def opamp_rows(targets):
    """Table rows of the opamp's needs, found by bisection on the loop, and of its sizing targets."""
    search, gain, ugf = targets["search"], targets["dc_gain"], targets["ugf"]
    column, near = targets["column"], search["near_ideal_opamp"]
    amplitudes = ", ".join(f"{dbfs:g}" for dbfs in search["amplitudes_dbfs"])
    losses = ", ".join(f"{name} {'unstable' if loss is None else f'{loss:.2f} dB'}"
                       for name, loss in search["study_opamp_loss_db"].items())
    opamp = f"a {near['dc_gain_db']:g} dB, {near['ugf_hz'] / 1e6:g} MHz opamp"
    loss = f"under {search['loss_limit_db']:g} dB of peak SNDR lost against {opamp}"
    gain_base, ugf_base = gain["base_db"], ugf["base_hz"]
    return [
        f"| Peak SNDR lost by the study's opamp against ideal integrators, {amplitudes} dBFS | {losses} | "
        "simulated |",
        f"| Peak SNDR at {column}, {amplitudes} dBFS | {search['ideal_peak_db'][column]:.2f} dB with ideal "
        f"integrators, {near['peak_db']:.2f} dB with {opamp} | simulated |",
        f"| Opamp DC gain the loop needs at {column} (UGF held at {search['dc_gain_held_ugf_hz'] / 1e6:g} MHz) | "
        f"{gain['requirement_db']:.2f} dB, {loss} | simulated |",
        f"| Opamp UGF the loop needs at {column} (DC gain held at {search['ugf_held_dc_gain_db']:g} dB) | "
        f"{ugf['requirement_hz'] / 1e6:.1f} MHz, {loss} | simulated |",
        f"| Opamp DC gain target for sizing | {gain['target_db']:.2f} dB: {gain_base:.2f} dB "
        f"({gain['target_source']}) plus {gain['margin_db']:g} dB | computed |",
        f"| Opamp UGF target for sizing | {ugf['target_hz'] / 1e6:.1f} MHz: {ugf_base / 1e6:.1f} MHz "
        f"({ugf['target_source']}) times {ugf['margin']:g} | computed |",
    ]


def system_section(system, candidates, chosen, record, folder, command):
    """Write the plots and return the markdown of the system section."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = system.design

    # Plot the NTF of every candidate
    frequencies = np.linspace(1e-4, 0.5, 4000)
    figure, axes = plt.subplots(figsize=(6, 4))
    for candidate in candidates:
        axes.plot(frequencies, 20 * np.log10(candidate.ntf.magnitude(frequencies)),
                  linewidth=2 if candidate is chosen else 1, label=f"H_inf {candidate.h_inf:g}")
    axes.axvline(0.5 / design.loop.osr, color="grey", linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("|NTF| (dB)")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "ntf.png", dpi=100)
    plt.close(figure)

    # Plot the output spectrum of the study's peak run at nominal RC
    nominal = chosen.cells["x1"]
    bitstream = nominal["bitstreams"][nominal["amplitudes"].index(nominal["at_dbfs"])]
    spectrum = power_spectrum(bitstream)
    bins = np.arange(len(spectrum)) / SAMPLES
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(bins[1:], 10 * np.log10(spectrum[1:] + 1e-30), linewidth=0.6)
    axes.axvline(0.5 / design.loop.osr, color="grey", linestyle=":")
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power per bin (dB, Hann)")
    axes.set_title(f"H_inf {chosen.h_inf:g}, {nominal['at_dbfs']:g} dBFS, SNDR {nominal['sndr_peak_db']:.1f} dB")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "psd.png", dpi=100)
    plt.close(figure)

    # Plot SNDR against amplitude at every column
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, cell in chosen.cells.items():
        points = [(dbfs, value) for dbfs, value in zip(cell["amplitudes"], cell["sndr"]) if value is not None]
        if points:
            axes.plot(*zip(*points), marker="o", markersize=3, label=name)
    axes.axhline(design.system.sndr_min_db, color="grey", linestyle=":")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sndr.png", dpi=100)
    plt.close(figure)

    # Write the tables
    names = [name for name, _, _ in system.columns()]
    lines = [
        "## System design", "",
        f"Made by `{command}`. Figures marked *computed* come from formulas, those marked *simulated* from "
        f"the Python loop ({SAMPLES} clocks, seed {SEED}, Hann window, signal bin {system.signal_bin}, "
        f"a single-pole opamp of {design.system.opamp_dc_gain_db:g} dB and "
        f"{design.system.opamp_ugf_hz / 1e6:g} MHz, {design.system.noise_uv_rms:g} uV rms of white input noise "
        "in band, states clipped at the swing). Figures marked *ngspice* are read from the table of ngspice runs "
        "of the kit's res_xhigh_po (w 0.35 um, l 10 um) and cap_mim_m3_1 (10 x 10 um) at the typical, low and "
        "high R and C corners.", "",
        "| Quantity | Value | Kind |", "|---|---|---|",
        f"| Dynamic range of eq. (3.1), ENOB | {record['phase1']['dynamic_range_db']:.2f} dB, "
        f"{record['phase1']['enob']:.2f} bits | computed |",
        f"| Chosen H_inf | {chosen.h_inf:g} | simulated study |",
        f"| Infinity norm of the NTF | {record['ntf']['infinity_norm']:.6f} at {record['ntf']['at_fs']:.4f} fs | computed |",
        f"| k0 (direct loop-delay path) | {chosen.loop_filter.k0:+.6f} | computed |",
        f"| State scale factors | {', '.join(f'{value:.4f}' for value in chosen.factors)} | simulated |",
        f"| Maximum stable amplitude | {chosen.max_stable_dbfs:g} dBFS | simulated |",
        f"| RC over the R and C corners, {design.system.temp_min_c:g} to {design.system.temp_max_c:g} C | "
        f"x{system.span_low:.3f} to x{system.span_high:.3f} of typical (res_xhigh_po with the model card's "
        "coefficient) | ngspice |",
        f"| Tuning bank | {system.tuning.low:.2f} to {system.tuning.high:.2f} of nominal C, "
        f"{system.tuning.bits} bits, step {system.tuning.step:.4f} | computed |",
        f"| Largest residual after tuning | {100 * system.residual_max:.2f} % | computed |",
        f"| R drift after calibration at {design.system.calibration_temp_c:g} C | "
        f"x{system.drift_hot:.3f} at {design.system.temp_max_c:g} C, x{system.drift_cold:.3f} at "
        f"{design.system.temp_min_c:g} C (res_xhigh_po with the model card's coefficient) | ngspice |",
        f"| R drift in the combined library of the sign-off header | x{system.signoff_drift_hot:.4f} at "
        f"{design.system.temp_max_c:g} C, x{system.signoff_drift_cold:.4f} at {design.system.temp_min_c:g} C "
        "| ngspice |",
        f"| Peak SNDR at nominal RC | {nominal['sndr_peak_db']:.1f} dB at {nominal['at_dbfs']:g} dBFS | simulated |",
        f"| Peak SNDR with ideal integrators, no noise | {record['sndr_ideal_peak_db']:.1f} dB | simulated |",
        *opamp_rows(record["opamp_targets"]),
        "",
        "### RC-spread study", "",
        "Peak SNDR in dB over the amplitude list up to each candidate's maximum stable amplitude. All three "
        "integrators are moved by the RC factor. Tuned columns apply the nearest bank code, and the last two "
        "keep the code set at the calibration temperature while R drifts.", "",
        "| H_inf | " + " | ".join(names) + " | verdict |", "|---" * (len(names) + 2) + "|",
    ]
    unstable = min((candidate.h_inf for candidate in candidates if candidate.unstable), default=None)
    for candidate in candidates:
        cells = [study_cell(candidate.cells[name], design.system.sndr_min_db) if name in candidate.cells
                 else "not run" for name in names]
        verdict = "chosen" if candidate is chosen else ("meets the floor" if candidate.feasible else candidate.why)
        if candidate is not chosen and candidate.feasible and unstable is not None and candidate.h_inf > unstable:
            verdict = f"meets the floor, but lies above the unstable H_inf {unstable:g}"
        lines.append(f"| {candidate.h_inf:g} | " + " | ".join(cells) + f" | {verdict} |")
    lines += ["", "![NTF](ntf.png)", "", "![Output spectrum](psd.png)", "", "![SNDR against amplitude](sndr.png)", ""]
    return "\n".join(lines)
