"""Layout pictures."""

from pathlib import Path

import klayout.lay as lay


def render(gds, png, width=1600, height=1600):
    """Draw every layer of a GDS's top cell into a PNG."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: GDS missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return Path(png)
