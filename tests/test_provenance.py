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
