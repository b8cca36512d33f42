"""Loop benchmark."""

import time

from leida.system import loopfilter, ntf
from leida.system.loop import LoopSetup, Opamp, simulate

CLOCKS = 2**14


def run(design, log=print):
    """Time the Python loop on one thread with ideal and with finite-gain integrators."""
    loop = design.loop
    transfer = ntf.synthesize(loop.order, loop.osr, design.system.h_inf[len(design.system.h_inf) // 2],
                              loop.quantizer_bits)
    loop_filter = loopfilter.realize(transfer, loop.excess_loop_delay)
    opamp = Opamp.from_figures(design.system.opamp_dc_gain_db, design.system.opamp_ugf_hz, loop.clock_hz)
    for name, setup in (("ideal integrators", LoopSetup(loop_filter, levels=loop.levels)),
                        ("finite-gain, finite-GBW integrators", LoopSetup(loop_filter, levels=loop.levels,
                                                                          opamp=opamp))):
        start = time.perf_counter()
        result = simulate(setup, 0.5 * (loop.levels - 1), 127, CLOCKS, 1)
        elapsed = time.perf_counter() - start
        log(f"bench: {name}: {result.clocks} clocks in {elapsed:.2f} s, {result.clocks / elapsed:.0f} clocks/s "
            f"on one thread")
