"""Noise budget of the first stage."""

import math

# In-band input-referred shares in uV rms at 85 C on the high-resistor corner, where 4kT is 19 % above 27 C
BUDGET_UV = {
    "input resistors": 20.0,
    "DAC units": 45.0,
    "DAC reference at code 7": 15.0,
    "common-mode return sources": 25.0,
    "opamp": 40.0,
}


def budget_total(budget=BUDGET_UV):
    """Root sum of squares of the shares."""
    return math.sqrt(sum(value**2 for value in budget.values()))
