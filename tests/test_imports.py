"""Imports between the package's modules"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


class ImportCheckError(RuntimeError):
    pass


def sibling_imports(folder, package):
    """Each module's sibling modules, and the private names it takes from them"""
    paths = sorted(Path(folder).glob("*.py"))
    if not paths:
        raise ImportCheckError(f"{folder}: no modules")
    names = {path.stem for path in paths}
    imports, private = {}, []
    for path in paths:
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise ImportCheckError(f"{path}: {error}") from None
        found, aliases = set(), {}
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                inside = node.level == 1 or node.module == package or (node.module or "").startswith(f"{package}.")
                if not inside:
                    continue
                module = (node.module or "").removeprefix(package).lstrip(".") if node.level == 0 else node.module
                if module:
                    found.add(module.split(".")[0])
                    private += [f"{path.stem} takes {alias.name} of {module}" for alias in node.names
                                if alias.name.startswith("_")]
                else:
                    for alias in node.names:
                        found.add(alias.name)
                        aliases[alias.asname or alias.name] = alias.name
            elif isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name.startswith(f"{package}."):
                        found.add(alias.name.split(".")[1])
        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in aliases:
                if node.attr.startswith("_") and not node.attr.startswith("__"):
                    private.append(f"{path.stem} takes {node.attr} of {aliases[node.value.id]}")
        unknown = found - names - {"__init__"}
        if unknown:
            raise ImportCheckError(f"{path}: imports {', '.join(sorted(unknown))}, which {folder} lacks")
        imports[path.stem] = found - {path.stem}
    return imports, private


def circle(imports):
    """A list of modules that import each other round to the first, or None"""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for other in sorted(imports.get(module, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(imports):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_package_has_no_circle_and_takes_no_private_names():
    imports, private = sibling_imports(ROOT / "damask", "damask")
    print(f"read the imports of {len(imports)} modules of damask/")
    assert circle(imports) is None
    assert private == []


def test_layout_kinds_import_the_geometry_and_not_each_other():
    imports, _ = sibling_imports(ROOT / "damask", "damask")
    assert "geometry" in imports["columns"] and "geometry" in imports["tracks"]
    assert "tracks" not in imports["columns"] and "columns" not in imports["tracks"]
    assert not {"layout", "columns", "tracks"} & imports["geometry"]


def test_characteriser_parts_import_the_decks_and_not_each_other():
    imports, _ = sibling_imports(ROOT / "damask", "damask")
    assert "decks" in imports["combinational"] and "decks" in imports["sequential"]
    assert "sequential" not in imports["combinational"] and "combinational" not in imports["sequential"]
    assert not {"characterise", "combinational", "sequential"} & imports["decks"]


def test_made_up_pair_that_import_each_other_fail():
    imports, _ = sibling_imports(CASES / "import_circle", "damask")
    assert circle(imports) == ["alpha", "beta", "alpha"]


def test_made_up_chain_passes():
    imports, private = sibling_imports(CASES / "import_chain", "damask")
    assert imports == {"alpha": set(), "beta": {"alpha"}, "gamma": {"alpha", "beta"}}
    assert circle(imports) is None
    assert private == []


def test_circle_of_three_is_found_from_any_start():
    for imports in ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, {"c": {"b"}, "b": {"a"}, "a": {"c"}}):
        found = circle(imports)
        assert found[0] == found[-1] and len(found) == 4


def test_made_up_private_name_fails():
    _, private = sibling_imports(CASES / "import_private", "damask")
    assert private == ["beta takes _half of alpha", "beta takes _half of alpha"]


def test_garbled_or_missing_modules_fail(tmp_path):
    with pytest.raises(ImportCheckError, match="no modules"):
        sibling_imports(tmp_path / "none", "damask")
    (tmp_path / "alpha.py").write_text("from . import\n")
    with pytest.raises(ImportCheckError, match="alpha.py"):
        sibling_imports(tmp_path, "damask")
    (tmp_path / "alpha.py").write_text("from . import gamma\n")
    with pytest.raises(ImportCheckError, match="imports gamma"):
        sibling_imports(tmp_path, "damask")
