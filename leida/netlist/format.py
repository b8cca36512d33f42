"""SPICE line formatting."""


def number(value):
    """A size in um with at most four decimals and no trailing zeros."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def instance(name, nodes, model, w_um, l_um):
    return f"{name} {' '.join(nodes)} {model} w={number(w_um)} l={number(l_um)}"
