"""Report sources."""

import ast
from pathlib import Path

REPORT = Path(__file__).resolve().parents[1] / "leida" / "report.py"
LOOP_NAMES = {"simulate", "run_all", "_run"}


def test_report_plots_the_study_without_running_the_loop():
    tree = ast.parse(REPORT.read_text())

    # Gather the modules and names that the report imports
    modules, names = set(), set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            modules.add(node.module)
            modules.update(f"{node.module}.{alias.name}" for alias in node.names)
            names.update(alias.name for alias in node.names)

    # Gather the names of everything it calls
    calls = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            if isinstance(node.func, ast.Name):
                calls.add(node.func.id)
            elif isinstance(node.func, ast.Attribute):
                calls.add(node.func.attr)

    print(f"report imports {sorted(modules)}")
    print(f"report calls {sorted(calls)}")
    assert "leida.system.loop" not in modules
    assert not (names | calls) & LOOP_NAMES
