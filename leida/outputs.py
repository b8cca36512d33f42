"""Output folders of a design."""

import shutil
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

BUILD = Path("build")


@dataclass(frozen=True)
class Outputs:
    root: Path
    final: Path | None = None

    @classmethod
    def of(cls, design_name, build=BUILD):
        return cls(Path(build) / design_name)

    def shown(self, path):
        """The path that a file written here will have once the step has finished."""
        if self.final is None:
            return Path(path)
        return self.final / Path(path).relative_to(self.root)

    @property
    def loop(self):
        return self.root / "loop.json"

    @property
    def sizes(self):
        return self.root / "sizes.json"

    @property
    def sizing(self):
        return self.root / "sizing"

    @property
    def netlist(self):
        return self.root / "netlist"

    @property
    def benches(self):
        return self.root / "benches"

    @property
    def leaf(self):
        return self.root / "leaf"

    @property
    def gds(self):
        return self.root / "gds"

    @property
    def wiring(self):
        return self.root / "opamp_wiring.spice"

    @property
    def report(self):
        return self.root / "report"

    def datasheet(self, cell):
        return self.root / f"{cell}.md"


@contextmanager
def staged(outputs):
    """Build into a copy of the design's folder and move it into place only when the step succeeds.

    A failed step leaves the design's folder, and any folder it had to create, exactly as it was.
    """
    final = outputs.root
    staging = final.with_name(f".{final.name}.staging")
    retired = final.with_name(f".{final.name}.retired")
    created = [parent for parent in reversed(final.parents) if str(parent) != "." and not parent.exists()]

    # Start from the last good outputs so that a step can read what earlier steps wrote
    for leftover in (staging, retired):
        if leftover.exists():
            shutil.rmtree(leftover)
    if final.is_dir():
        shutil.copytree(final, staging, symlinks=True)
    else:
        staging.mkdir(parents=True)

    try:
        yield Outputs(staging, final)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        for parent in reversed(created):
            if parent.is_dir() and not any(parent.iterdir()):
                parent.rmdir()
        raise

    # Swap the finished folder in
    if final.exists():
        final.rename(retired)
    staging.rename(final)
    if retired.exists():
        shutil.rmtree(retired)
