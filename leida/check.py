"""Design rules that need the loop synthesis or the device tables."""

from leida import tech
from leida.design import DesignError, load_design
from leida.limits import SLOW
from leida.sizing import gmid
from leida.system import loopfilter, ntf
from leida.system.spectrum import SAMPLES, band_signal_bin

# The first integrator needs an opamp UGF of at least twice the clock, and a two-stage
# Miller opamp reaches about a tenth of its input pair's fT.
UGF_PER_CLOCK = 2.0
UGF_PER_FT = 0.1


def checked_design(path):
    """A design file read and held to every rule."""
    design = load_design(path)
    check_design(design)
    return design


def check_design(design):
    """The rules of a design that the file's own tables can't decide."""
    loop = design.loop
    try:
        band_signal_bin(loop.osr, SAMPLES)
    except ValueError as error:
        raise DesignError(f"loop.osr: {error}") from None

    # Hold the clock to what the input pair can reach when slow and hot
    device, corner, temp = tech.PFET_LVT, SLOW, design.limits.hottest
    try:
        transit = gmid.load(device, corner, temp).highest("ft_hz")
    except (gmid.GmidError, ValueError) as error:
        raise DesignError(f"loop.clock_hz: cannot read the input pair's fT ({error})") from None
    bound = transit * UGF_PER_FT / UGF_PER_CLOCK
    if loop.clock_hz > bound:
        raise DesignError(f"loop.clock_hz: must be at most {bound / 1e6:.0f} MHz, got {loop.clock_hz:g}: the first "
                          f"integrator needs an opamp UGF of at least {UGF_PER_CLOCK:g} times the clock, and a "
                          f"two-stage opamp reaches about {UGF_PER_FT:g} of its input pair's fT ({device} at {corner} "
                          f"{temp} C, {transit / 1e9:.2f} GHz)")

    h_inf = design.system.h_inf
    if loop.quantizer_bits == 1 and h_inf[-1] > ntf.LEE_LIMIT:
        raise DesignError(f"system.h_inf: H_inf {h_inf[-1]:g} breaks Lee's rule for a 1-bit quantizer (infinity "
                          f"norm at most {ntf.LEE_LIMIT}, thesis section 3.1.3)")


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
