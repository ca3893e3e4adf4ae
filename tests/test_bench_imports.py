# ------------------------------------------------------------------------------
# test_bench_imports.py   no circle among the benches' imports
# ------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def module_name(path, root=ROOT):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(source, modules):
    """Bench modules that a source imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise ValueError(f"relative import of {node.module} is not read")
            names = [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            # a name imported from a module stands for the module itself
            while name and name not in modules:
                name = name.rpartition(".")[0]
            if name:
                found.add(name)
    return found


def graph(folder=BENCHES, root=ROOT):
    paths = sorted(folder.rglob("*.py"))
    if not paths:
        raise ValueError(f"no Python file under {folder}")
    modules = {module_name(path, root): path for path in paths}
    return {name: imports(path.read_text(), modules) - {name} for name, path in modules.items()}


def circle(edges):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


# ==============================================================================
# The benches
# ==============================================================================

def test_benches_import_in_no_circle():
    found = circle(graph())
    assert found is None, "bench modules import each other: " + " -> ".join(found)


def test_reader_sees_the_known_imports():
    edges = graph()
    assert "benches.fits" in edges["benches.sspd.sspd_bench"]
    assert "benches.fits" in edges["benches.sspd.load_bench"]
    assert "benches.fits" in edges["benches.model.model_bench"]
    assert "benches.sspd.sspd_bench" in edges["benches.loop.loop_bench"]
    assert "benches.model.model_bench" in edges["benches.loop.loop_bench"]


def test_shared_fits_import_no_bench_script():
    assert graph()["benches.fits"] <= {"benches.common", "benches.vco.vco_bench"}


# ==============================================================================
# The reader on made-up modules
# ==============================================================================

def write(folder, files):
    for name, text in files.items():
        path = folder / "benches" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder / "benches"


def test_circle_through_a_function_import_is_found(tmp_path):
    folder = write(tmp_path, {
        "loop/loop_bench.py": "def check():\n    from benches.sspd import sspd_bench\n",
        "sspd/sspd_bench.py": "from benches.loop import loop_bench\n",
        "common.py": "",
    })
    found = circle(graph(folder, tmp_path))
    assert found is not None
    assert set(found) == {"benches.loop.loop_bench", "benches.sspd.sspd_bench"}


def test_longer_circle_in_either_order_is_found(tmp_path):
    folder = write(tmp_path, {
        "a.py": "import benches.b\n",
        "b.py": "from benches.c import run\n",
        "c.py": "from benches import a\n",
    })
    assert len(circle(graph(folder, tmp_path))) == 4
    reverse = {name: set() for name in ("x", "y", "z")}
    reverse.update({"z": {"y"}, "y": {"x"}, "x": {"z"}})
    assert circle(reverse) is not None


def test_shared_module_breaks_the_circle(tmp_path):
    folder = write(tmp_path, {
        "fits.py": "from benches.common import ROOT\n",
        "common.py": "",
        "loop/loop_bench.py": "from benches.fits import fit_oscillator\nfrom benches.sspd import sspd_bench\n",
        "sspd/sspd_bench.py": "from benches import fits\n",
    })
    assert circle(graph(folder, tmp_path)) is None


def test_garbled_or_missing_source_fails(tmp_path):
    folder = write(tmp_path, {"bad.py": "from benches import (\n"})
    with pytest.raises(SyntaxError):
        graph(folder, tmp_path)
    with pytest.raises(ValueError):
        graph(tmp_path / "none", tmp_path)
