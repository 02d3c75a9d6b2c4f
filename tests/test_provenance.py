"""Provenance tests"""

import sys
from pathlib import Path

import pytest

from bistable import ngspice, provenance
from bistable.provenance import ProvenanceError


@pytest.fixture
def models(tmp_path):
    # build a top file, a corner file it includes and a sectioned library the corner reads
    (tmp_path / "corners").mkdir()
    top = tmp_path / "top.spice"
    top.write_text("* top\n.include corners/tt.spice\n")
    (tmp_path / "corners" / "tt.spice").write_text("* corner\n.lib \"../models.lib\" tt\n")
    (tmp_path / "models.lib").write_text("* library\n.lib tt\n.param vth0 = 0.45\n.endl tt\n")
    return tmp_path


def test_follows_include_and_lib(models):
    found = provenance.included_files([models / "top.spice"])
    names = [str(models / name) for name in ("corners/tt.spice", "models.lib", "top.spice")]
    assert sorted(found) == sorted(names)
    assert found[str(models / "models.lib")] == provenance.sha256_file(models / "models.lib")


def test_inner_change_moves_digest(models):
    before = provenance.included_files([models / "top.spice"])
    (models / "models.lib").write_text("* library\n.lib tt\n.param vth0 = 0.46\n.endl tt\n")
    after = provenance.included_files([models / "top.spice"])
    assert after.keys() == before.keys()
    changed = [path for path in before if before[path] != after[path]]
    assert changed == [str(models / "models.lib")]
    assert provenance.digest({"corner": "tt", "models": after}) != provenance.digest({"corner": "tt", "models": before})


def test_missing_include(models):
    (models / "models.lib").unlink()
    with pytest.raises(ProvenanceError, match="models.lib does not exist"):
        provenance.included_files([models / "top.spice"])


# Method digest over syntax trees

MODULES = {
    "__init__.py": '"""toy package"""\n\nVERSION = "1"\n',
    "solve.py": '"""Solver"""\n\nfrom . import step\nfrom .level import THRESHOLD\n\n\n'
                'def solve(value):\n    """Scale VALUE."""\n    # scale first\n    return step.scale(value) - THRESHOLD\n',
    "step.py": 'def scale(value):\n    return value * 2\n\n\ndef late():\n    from .late import OFFSET\n    return OFFSET\n',
    "level.py": "THRESHOLD = 0.5\n",
    "late.py": "OFFSET = 1\n",
    "report.py": "WIDTH = 80\n",
}


@pytest.fixture
def package(tmp_path):
    root = tmp_path / "toy"
    root.mkdir()
    for name, text in MODULES.items():
        (root / name).write_text(text)
    return root


def toy_digest(package):
    return provenance.method_digest(package, ("solve.py",))


def edited(package, name, old, new):
    path = package / name
    text = path.read_text()
    assert old in text, (name, old)
    path.write_text(text.replace(old, new, 1))


def test_imported_modules_are_followed_transitively(package):
    found = list(provenance.method_modules(package, ("solve.py",)))
    print(f"method modules of the toy package: {found}")
    assert found == ["late", "level", "solve", "step"]


@pytest.mark.parametrize("name, old, new", [
    ("solve.py", "# scale first", "# scale the value first, then subtract"),
    ("solve.py", '"""Scale VALUE."""', '"""Scale VALUE and subtract the threshold."""'),
    ("solve.py", '"""Solver"""', '"""Solver of the toy package"""'),
    ("step.py", "    return value * 2\n", "\n    return value * 2  # doubled\n"),
    ("report.py", "80", "100"),
    ("__init__.py", '"1"', '"2"'),
], ids=["comment", "function docstring", "module docstring", "layout", "module not imported", "package version"])
def test_edit_that_moves_no_value_keeps_the_digest(package, name, old, new):
    before = toy_digest(package)
    edited(package, name, old, new)
    assert toy_digest(package) == before


@pytest.mark.parametrize("name, old, new", [
    ("level.py", "0.5", "0.4"),
    ("step.py", "value * 2", "value + 2"),
    ("step.py", "def scale(value):\n    return value", "def scale(amount):\n    return amount"),
    ("late.py", "1", "2"),
    ("solve.py", "- THRESHOLD", "+ THRESHOLD"),
], ids=["constant", "operator", "name", "import inside a function", "sign"])
def test_edit_of_code_changes_the_digest(package, name, old, new):
    before = toy_digest(package)
    edited(package, name, old, new)
    after = toy_digest(package)
    assert after != before
    assert provenance.digest({"method_code": before}) != provenance.digest({"method_code": after})


def test_module_that_does_not_parse_fails_with_its_name(package):
    edited(package, "step.py", "return value * 2", "return value * ")
    with pytest.raises(ProvenanceError, match=r"method module step .*does not parse"):
        toy_digest(package)


def test_missing_method_module_fails(package):
    with pytest.raises(ProvenanceError, match="method module no_such_module does not exist"):
        provenance.method_digest(package, ("solve.py", "no_such_module.py"))


def test_method_modules_of_the_package():
    found = provenance.method_modules()
    print(f"method modules: {', '.join(found)}")
    for name in provenance.METHOD_SOURCES:
        assert name.removesuffix(".py") in found
    assert "interpolate" in found
    assert "drift" not in found


def test_python_version_is_a_field_of_its_own(monkeypatch):
    from bistable import config
    from bistable.thresholds import read_header

    release = config.load(Path(__file__).resolve().parents[1] / "configs" / "sky130hd_tt.toml")
    fields = provenance.fields(release, read_header(release.corner.liberty_header), [])
    assert fields["python"] == f"{sys.version_info.major}.{sys.version_info.minor}"
    assert fields["spinit"] == ngspice.spinit_digest()


def test_only_characterisation_templates_enter_the_digest(tmp_path, monkeypatch):
    from bistable import deck

    # copy the templates, then change a check deck and the probe deck in turn
    for path in deck.DECKS.glob("*.sp"):
        (tmp_path / path.name).write_text(path.read_text())
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    before = deck.templates_digest()
    (tmp_path / "crosscheck.sp").write_text((tmp_path / "crosscheck.sp").read_text() + "* changed\n")
    (tmp_path / "path_new.sp").write_text("* a new check deck\n.end\n")
    assert deck.templates_digest() == before
    print("a changed cross-check deck and a new check deck leave the digest alone")
    (tmp_path / "probe.sp").write_text((tmp_path / "probe.sp").read_text() + "* changed\n")
    assert deck.templates_digest() != before


def test_missing_characterisation_template_fails(tmp_path, monkeypatch):
    from bistable import deck

    monkeypatch.setattr(deck, "DECKS", tmp_path)
    with pytest.raises(OSError):
        deck.templates_digest()
