"""Design rules that need the loop synthesis."""

from leida.design import DesignError
from leida.system import loopfilter, ntf


def realize_candidates(design, log=None):
    """Synthesize and realize every H_inf candidate, holding each pulse response to its DT target."""
    loop = design.loop
    realized = []
    for h_inf in design.system.h_inf:
        try:
            transfer = ntf.synthesize(loop.order, loop.osr, h_inf, loop.quantizer_bits)
            loop_filter = loopfilter.realize(transfer, loop.excess_loop_delay)
            worst = loopfilter.check_pulse_response(loop_filter, transfer)
        except (ntf.NtfError, loopfilter.PulseResponseError, ValueError, ArithmeticError) as error:
            raise DesignError(f"system.h_inf: H_inf {h_inf:g} can't be realized at order {loop.order}, "
                              f"OSR {loop.osr} and a loop delay of {loop.excess_loop_delay:g} Ts: {error}") from None
        if log:
            log(f"realize: H_inf {h_inf:g}: k0 {loop_filter.k0:+.6f}, pulse response within {worst:.1e} "
                f"over {loopfilter.MATCH_SAMPLES} samples")
        realized.append((h_inf, transfer, loop_filter))
    return realized
