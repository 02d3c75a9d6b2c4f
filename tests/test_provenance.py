"""Provenance tests"""

import pytest

from bistable import provenance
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


def test_method_code_enters_the_provenance(tmp_path, monkeypatch):
    from bistable import provenance

    # a change to any measurement or search source must change the method digest
    source = tmp_path / "measure.py"
    source.write_text("LEVEL = 0.5\n")
    monkeypatch.setattr(provenance, "METHOD_SOURCES", ("crossings.py", str(source)))
    before = provenance.method_digest()
    source.write_text("LEVEL = 0.4\n")
    after = provenance.method_digest()
    assert before != after
    assert provenance.digest({"method_code": before}) != provenance.digest({"method_code": after})


def test_method_sources_exist():
    from pathlib import Path

    from bistable import provenance

    package = Path(provenance.__file__).parent
    for name in provenance.METHOD_SOURCES:
        assert (package / name).is_file(), name


def test_missing_method_source_fails(monkeypatch):
    import pytest

    from bistable import provenance

    monkeypatch.setattr(provenance, "METHOD_SOURCES", ("no_such_module.py",))
    with pytest.raises(provenance.ProvenanceError):
        provenance.method_digest()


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
