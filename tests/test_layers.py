"""Import order of the package."""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "leida"

# Layers from the ground up; a module imports only from its own layer or one below
LAYERS = (
    ("ground", ("tech", "tables", "jobs", "outputs", "limits", "records")),
    ("kit", ("spice", "kit", "design")),
    ("blocks", ("cells", "system")),
    ("makers", ("sizing", "netlist", "layout", "benches", "bias_bench", "report", "parasitics")),
    ("flow", ("flow", "check")),
    ("face", ("cli",)),
)

# Parts of one layer that must stay apart
APART = (
    ("sizing", "benches", "an in-circuit sizing gets its measure from the flow"),
    ("sizing", "netlist", "an in-circuit sizing gets its measure from the flow"),
    ("sizing", "layout", "the sizing knows no drawing"),
    ("netlist", "layout", "a cell's arrangement belongs to the cell"),
    ("layout", "netlist", "the drawing reads no netlist"),
    ("layout", "sizing", "the drawing takes its sizes from the cells"),
    ("layout", "benches", "the drawing runs no bench"),
    ("cells", "system", "a cell knows no loop"),
    ("system", "cells", "the loop knows no cell"),
)


def part_of(module):
    """The first name under leida of a dotted module name, or None outside the package."""
    names = module.split(".")
    if names[0] != "leida" or len(names) < 2:
        return None
    return names[1]


def layer_of(part):
    for index, (_, parts) in enumerate(LAYERS):
        if part in parts:
            return index
    return None


def modules():
    for path in sorted(PACKAGE.rglob("*.py")):
        relative = path.relative_to(ROOT).with_suffix("")
        names = list(relative.parts)
        if names[-1] == "__init__":
            names = names[:-1]
        yield ".".join(names), path


def imports(path, module):
    """Every leida module that a file imports, wherever the import stands, with its line."""
    found = []
    package = module if path.name == "__init__.py" else module.rsplit(".", 1)[0]
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(package.split(".")[:len(package.split(".")) - node.level + 1] + ([base] if base else []))
            found.append((base, node.lineno))
    return [(name, line) for name, line in found if name.startswith("leida")]


def test_every_module_has_a_layer():
    for module, _ in modules():
        part = part_of(module)
        if part is None:
            continue
        print(f"{module}: {LAYERS[layer_of(part)][0] if layer_of(part) is not None else 'no layer'}")
        assert layer_of(part) is not None, f"{module} is on no layer"


@pytest.mark.parametrize("module, path", list(modules()), ids=lambda item: str(item))
def test_no_import_runs_up_or_across(module, path):
    source = part_of(module)
    if source is None:
        return
    for name, line in imports(path, module):
        target = part_of(name)
        if target is None or target == source:
            continue
        assert layer_of(target) is not None, f"{path.name}:{line} imports {name}, which is on no layer"
        assert layer_of(target) <= layer_of(source), (
            f"{path.relative_to(ROOT)}:{line} imports {name} from the {LAYERS[layer_of(target)][0]} layer, above "
            f"its own {LAYERS[layer_of(source)][0]} layer")
        for first, second, reason in APART:
            assert (source, target) != (first, second), f"{path.relative_to(ROOT)}:{line} imports {name}: {reason}"
    print(f"{module}: {len(imports(path, module))} imports, none runs up")


def test_cells_never_reach_sizing_or_layout():
    for path in sorted((PACKAGE / "cells").glob("*.py")):
        names = [name for name, _ in imports(path, f"leida.cells.{path.stem}")]
        print(f"{path.name}: {sorted(set(names))}")
        assert not [name for name in names if part_of(name) in ("sizing", "layout", "netlist", "benches")]


def test_an_import_up_is_caught(tmp_path):
    # Plant a cell module that imports the sizing and check that the rule sees it
    planted = tmp_path / "leida" / "cells" / "planted.py"
    planted.parent.mkdir(parents=True)
    planted.write_text("def late():\n    from leida.sizing.opamp import size\n    return size\n")
    found = imports(planted, "leida.cells.planted")
    print(f"planted imports: {found}")
    assert found == [("leida.sizing.opamp", 2)]
    assert layer_of(part_of(found[0][0])) > layer_of("cells")
