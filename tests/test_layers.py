# Package layering tests

import ast
import shutil
from pathlib import Path

import pytest

from bitrue import cli
from bitrue.rules import PROJECT_ROOT

CASES = Path(__file__).parent / "cases"
PACKAGE = "bitrue"

# groups in the order of the flow; a group may import the top-level modules
# and the groups before it, and the command may import every group
GROUPS = ("layout", "timing", "hardening", "single_event", "block")
COMMAND = ("cli", "__main__")


class LayerError(Exception):
    pass


def rank(layer):
    if layer == "top":
        return 0
    if layer == "command":
        return len(GROUPS) + 1
    return GROUPS.index(layer) + 1


def layer_of(root, parts):
    """The layer of a module given by its parts below the package, or None if it names none."""
    if not parts:
        return "top"
    first = parts[0]
    if first in GROUPS:
        return first if (root / first).is_dir() else None
    if first in COMMAND:
        return "command"
    return "top" if (root / f"{first}.py").is_file() else None


def imported(tree, parts, is_package):
    """Each bitrue module that a module imports, as parts below the package, with its line."""
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                names = alias.name.split(".")
                if names[0] == PACKAGE:
                    yield names[1:], node.lineno
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                # a relative import counts from the module's own package
                base = parts if is_package else parts[:-1]
                if node.level - 1 > len(base):
                    raise LayerError(f"line {node.lineno}: a relative import reaches above the package")
                base = base[:len(base) - (node.level - 1)]
                names = base + (node.module.split(".") if node.module else [])
            else:
                names = (node.module or "").split(".")
                if names[0] != PACKAGE:
                    continue
                names = names[1:]
            if names:
                yield names, node.lineno
            else:
                for alias in node.names:
                    yield [alias.name], node.lineno


def backward_imports(root):
    """Every import of a module from a layer after its own, as lines of text."""
    root = Path(root)
    if not (root / "__init__.py").is_file():
        raise LayerError(f"{root}: no package")
    found = []
    for path in sorted(root.rglob("*.py")):
        relative = path.relative_to(root)
        parts = list(relative.with_suffix("").parts)
        is_package = parts[-1] == "__init__"
        if is_package:
            parts = parts[:-1]
        own = layer_of(root, parts)
        if own is None or (len(parts) > 1 and parts[0] not in GROUPS):
            raise LayerError(f"{relative}: in no group of {', '.join(GROUPS)}")
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise LayerError(f"{relative}: can't parse line {error.lineno}") from None
        for names, line in imported(tree, parts, is_package):
            target = layer_of(root, names)
            if target is None:
                raise LayerError(f"{relative}:{line}: imports {'.'.join([PACKAGE, *names])}, which is no module")
            if rank(target) > rank(own):
                found.append(f"{relative}:{line}: {own} imports {'.'.join([PACKAGE, *names])} of {target}")
    return found


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name / PACKAGE, folder)
    return folder


# the package itself

def test_package_imports_follow_the_groups():
    print("layers: walking src/bitrue")
    found = backward_imports(PROJECT_ROOT / "src" / PACKAGE)
    for line in found:
        print(f"layers: {line}")
    assert found == []


def test_every_group_exists_and_every_verb_names_a_module():
    root = PROJECT_ROOT / "src" / PACKAGE
    assert all((root / group / "__init__.py").is_file() for group in GROUPS)
    for verb, (module, _) in cli.VERBS.items():
        parts = module.split(".")
        print(f"layers: verb {verb} runs {module}")
        assert parts[0] == PACKAGE and (root.joinpath(*parts[1:]).with_suffix(".py")).is_file()


# the cases

def test_allowed_case_passes():
    print("layers: timing imports layout and the top level")
    assert backward_imports(CASES / "layers_allowed" / PACKAGE) == []


def test_backward_case_fails():
    print("layers: layout imports timing inside a function")
    found = backward_imports(CASES / "layers_backward" / PACKAGE)
    assert found == ["layout/template.py:9: layout imports bitrue.timing.delay of timing"]


def test_top_level_module_may_not_import_a_group(tmp_path):
    folder = copy_case("layers_allowed", tmp_path)
    (folder / "spice.py").write_text("# ngspice runner\n\nfrom bitrue.layout import template\n")
    assert backward_imports(folder) == ["spice.py:3: top imports bitrue.layout of layout"]


def test_relative_backward_import_fails(tmp_path):
    folder = copy_case("layers_allowed", tmp_path)
    (folder / "layout" / "draw.py").write_text("# Layout writer\n\nfrom ..timing import delay\n")
    assert backward_imports(folder) == ["layout/draw.py:3: layout imports bitrue.timing of timing"]


def test_module_in_no_group_fails(tmp_path):
    folder = copy_case("layers_allowed", tmp_path)
    (folder / "extras").mkdir()
    (folder / "extras" / "__init__.py").write_text("")
    with pytest.raises(LayerError, match="extras/__init__.py: in no group"):
        backward_imports(folder)


def test_import_of_no_module_fails(tmp_path):
    folder = copy_case("layers_allowed", tmp_path)
    (folder / "timing" / "delay.py").write_text("# Delay bench\n\nfrom bitrue.nokit import rules\n")
    with pytest.raises(LayerError, match="imports bitrue.nokit, which is no module"):
        backward_imports(folder)


def test_garbled_and_missing_package_fail(tmp_path):
    folder = copy_case("layers_allowed", tmp_path)
    (folder / "timing" / "delay.py").write_text("# Delay bench\n\nfrom bitrue import (\n")
    with pytest.raises(LayerError, match="timing/delay.py: can't parse"):
        backward_imports(folder)
    with pytest.raises(LayerError, match="no package"):
        backward_imports(tmp_path / "absent")
