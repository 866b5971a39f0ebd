import ast
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "sizing"
UPWARD_PATCH = ROOT / "tests" / "cases" / "upward_import.patch"


# LAYER CHECK
def read_layers(package):
    """LAYERS and the top-level names of <package>/__init__.py, with any problem reading them."""
    init = package / "__init__.py"
    if not init.is_file():
        return None, set(), [f"{package.name}/__init__.py is missing, so LAYERS cannot be read"]
    try:
        tree = ast.parse(init.read_text(), filename=str(init))
    except (OSError, SyntaxError, ValueError) as error:
        return None, set(), [f"__init__ cannot be parsed ({error}), so LAYERS cannot be read"]

    names = set()
    value = None
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, ast.Assign):
            names.update(target.id for target in node.targets if isinstance(target, ast.Name))
            if any(isinstance(target, ast.Name) and target.id == "LAYERS" for target in node.targets):
                value = node.value
        elif isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name):
            names.add(node.target.id)
            if node.target.id == "LAYERS":
                value = node.value
    if value is None:
        return None, names, ["__init__.py has no LAYERS at its top level"]

    try:
        layers = ast.literal_eval(value)
    except (ValueError, TypeError, SyntaxError) as error:
        return None, names, [f"LAYERS in __init__.py is not a literal ({error})"]
    shaped = isinstance(layers, (tuple, list)) and all(
        isinstance(layer, (tuple, list)) and len(layer) == 2 and isinstance(layer[0], str)
        and isinstance(layer[1], (tuple, list)) and all(isinstance(module, str) for module in layer[1])
        for layer in layers)
    if not shaped:
        return None, names, ["LAYERS in __init__.py is not a tuple of (layer name, tuple of module names)"]
    return layers, names, []


def imports_in(tree):
    """Every import statement of a module, with the function or class it sits in ('' at the top level)."""
    found = []

    def visit(node, scope):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.append((child, scope))
            elif isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef)):
                visit(child, f"function {child.name}")
            elif isinstance(child, ast.ClassDef):
                visit(child, f"class {child.name}")
            else:
                visit(child, scope or "a block below the top level")

    visit(tree, "")
    return found


def package_targets(node, package_name):
    """Names one import statement takes from the package, each with True if it may be a name of __init__."""
    if isinstance(node, ast.ImportFrom):
        parts = (node.module or "").split(".")
        if parts[0] != package_name:
            return []
        if len(parts) > 1:
            return [(parts[1], False)]
        return [(alias.name, True) for alias in node.names if alias.name != "*"]
    parts = [alias.name.split(".") for alias in node.names]
    return [(split[1], False) for split in parts if split[0] == package_name and len(split) > 1]


def cycles(graph):
    """Import cycles of graph (module to imported modules), each in order and closed on its first module."""
    found = []
    state = {}
    path = []

    def visit(module):
        state[module] = "open"
        path.append(module)
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                loop = path[path.index(target):]
                start = loop.index(min(loop))
                loop = loop[start:] + loop[:start] + [min(loop)]
                if loop not in found:
                    found.append(loop)
            elif target not in state:
                visit(target)
        path.pop()
        state[module] = "done"

    for module in sorted(graph):
        if module not in state:
            visit(module)
    return found


def layer_problems(package):
    """Problems with the import layers of a package folder, one line of text each."""
    package = Path(package)
    if not package.is_dir():
        return [f"{package}: no package folder"]
    name = package.name
    layers, init_names, problems = read_layers(package)
    files = {path.stem for path in package.glob("*.py")} - {"__init__"}

    # LAYERS against the files
    layer_of = {}
    if layers is not None:
        for index, (layer, modules) in enumerate(layers):
            for module in modules:
                if module in layer_of:
                    problems.append(f"{module} is listed twice in LAYERS ({layers[layer_of[module]][0]} and {layer})")
                    continue
                layer_of[module] = index
                if module not in files:
                    problems.append(f"{module} ({layer}) is listed in LAYERS but has no file {module}.py")
        problems += [f"{module}.py is not listed in LAYERS" for module in sorted(files - set(layer_of))]

    # imports of every module
    graph = {}
    for module in sorted(files) + ["__init__"]:
        path = package / f"{module}.py"
        if module == "__init__" and not path.is_file():
            continue
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (OSError, SyntaxError, ValueError) as error:
            if module != "__init__":
                problems.append(f"{module} cannot be parsed ({error})")
            continue

        graph[module] = set()
        for node, scope in imports_in(tree):
            where = f"{module}.py:{node.lineno}: {module}"
            if isinstance(node, ast.ImportFrom) and node.level:
                problems.append(f"{where} uses a relative import; name the package ({name})")
                continue
            for target, may_be_name in package_targets(node, name):
                if target not in files:
                    if not (may_be_name and target in init_names):
                        problems.append(f"{where} imports {name}.{target}, which does not exist")
                    continue
                if module == "__init__":
                    problems.append(f"{where} imports {target}; __init__ must import nothing of the package")
                    continue
                graph[module].add(target)
                if scope:
                    problems.append(f"{where} imports {target} inside {scope}, not at the top level")
                if layer_of.get(target, -1) > layer_of.get(module, len(layers or ())):
                    low, high = layers[layer_of[module]][0], layers[layer_of[target]][0]
                    problems.append(f"{where} ({low}) imports {target} ({high}), a higher layer")

    problems += ["import cycle: " + " -> ".join(loop) for loop in cycles(graph)]
    return problems


# HELPERS
LAYERS = (("low", ("base", "helpers")), ("high", ("model",)))


def write_package(root, modules, layers=LAYERS):
    """Write package sizing under root with the given LAYERS and module texts, and return its folder."""
    package = root / "sizing"
    package.mkdir()
    (package / "__init__.py").write_text(f"LAYERS = {layers!r}\n")
    for module, text in {"base": "", "helpers": "", "model": "", **modules}.items():
        (package / f"{module}.py").write_text(text)
    return package


def one_problem(package, *words):
    """The single problem reported for package, after checking that it names every word."""
    problems = layer_problems(package)
    assert len(problems) == 1, problems
    for word in words:
        assert word in problems[0], problems
    return problems[0]


# REAL PACKAGE
def test_real_package_keeps_its_layers():
    problems = layer_problems(PACKAGE)
    assert not problems, "\n".join(problems)


def test_planted_upward_import_is_reported(tmp_path):
    shutil.copytree(PACKAGE, tmp_path / "sizing", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(UPWARD_PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    problems = layer_problems(tmp_path / "sizing")
    expected = "spice (netlists) imports phase_loop (models and searches), a higher layer"
    assert any(expected in problem for problem in problems), "\n".join(problems)


# PASSING PACKAGES
def test_lower_and_same_layer_imports_pass(tmp_path):
    package = write_package(tmp_path, {
        "helpers": "from sizing import base\n",
        "model": ("import sizing.helpers\nfrom sizing.base import step\nfrom sizing import base as b, LAYERS\n\n"
                  "def plot():\n    import matplotlib.pyplot as plt\n"),
    })
    assert layer_problems(package) == []


# FAILING PACKAGES
@pytest.mark.parametrize("line", [
    "import sizing.model\n",
    "import sizing.model as m\n",
    "from sizing import helpers, model\n",
    "from sizing.model import run\n",
    "from sizing import model as m\n",
])
def test_upward_import(tmp_path, line):
    one_problem(write_package(tmp_path, {"base": line}), "base (low) imports model (high), a higher layer")


@pytest.mark.parametrize("modules, layers, words", [
    ({"base": "from sizing import helpers\n", "helpers": "import sizing.base\n"}, LAYERS,
     "import cycle: base -> helpers -> base"),
    ({"model": "def run():\n    from sizing import base\n"}, LAYERS, "model.py:2: model imports base inside function run"),
    ({"model": "if True:\n    import sizing.base\n"}, LAYERS, "model imports base inside a block below the top level"),
    ({"model": "from . import base\n"}, LAYERS, "model.py:1: model uses a relative import"),
    ({"stray": ""}, LAYERS, "stray.py is not listed in LAYERS"),
    ({}, (("low", ("base", "helpers")), ("high", ("model", "base"))), "base is listed twice in LAYERS (low and high)"),
    ({}, (("low", ("base", "helpers", "ghost")), ("high", ("model",))),
     "ghost (low) is listed in LAYERS but has no file ghost.py"),
    ({"helpers": "def broken(:\n"}, LAYERS, "helpers cannot be parsed"),
    ({"model": "from sizing import base, nowhere\n"}, LAYERS,
     "model.py:1: model imports sizing.nowhere, which does not exist"),
])
def test_one_problem_named(tmp_path, modules, layers, words):
    one_problem(write_package(tmp_path, modules, layers), words)


def test_missing_init(tmp_path):
    package = write_package(tmp_path, {})
    (package / "__init__.py").unlink()
    one_problem(package, "sizing/__init__.py is missing")


@pytest.mark.parametrize("text, words", [
    ('"""No layers here."""\n', "has no LAYERS"),
    ("LAYERS = tuple(sorted(()))\n", "LAYERS in __init__.py is not a literal"),
    ("LAYERS = ('low', 'high')\n", "LAYERS in __init__.py is not a tuple"),
    ("LAYERS = (\n", "__init__ cannot be parsed"),
])
def test_unreadable_layers(tmp_path, text, words):
    package = write_package(tmp_path, {})
    (package / "__init__.py").write_text(text)
    one_problem(package, words)


def test_missing_package_folder(tmp_path):
    one_problem(tmp_path / "sizing", "no package folder")
