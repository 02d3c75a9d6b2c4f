"""ngspice raw file reader"""

from pathlib import Path

import numpy as np
import pytest

from bistable import ngspice
from bistable.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raw_bytes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    deck = (CASES / "rc_step.sp").read_text()
    ngspice.run(deck, folder, "rc_step", ["v(out)"], 10e-9, keep_raw=True)
    data = (folder / "rc_step.raw").read_bytes()
    print(f"raw file of {len(data)} bytes")
    return data


def data_start(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def write(folder, data):
    path = folder / "damaged.raw"
    path.write_bytes(data)
    return path


@pytest.mark.ngspice
def test_reads_real_file(raw_bytes, tmp_path):
    waves = read_raw(write(tmp_path, raw_bytes))
    print(f"vectors {sorted(waves)}, {waves['time'].size} points")
    assert set(waves) == {"time", "v(in)", "v(out)", "i(vin)"}
    assert waves["time"][0] == 0
    assert waves["time"][-1] == pytest.approx(10e-9)
    assert np.all(np.diff(waves["time"]) >= 0)


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", ["one byte", "one row", "half"])
def test_truncated_data_block(raw_bytes, tmp_path, cut):
    start = data_start(raw_bytes)
    end = {
        "one byte": len(raw_bytes) - 1,
        "one row": len(raw_bytes) - 4 * 8,
        "half": start + (len(raw_bytes) - start) // 2 + 3,
    }[cut]
    with pytest.raises(RawFileError, match="data block"):
        read_raw(write(tmp_path, raw_bytes[:end]))


# damage to the header, as (text to find, replacement)
HEADER_DAMAGE = {
    "variable count": (b"No. Variables: 4", b"No. Variables: four"),
    "point count": (b"No. Points:", b"No. Pts:"),
    "point count value": (b"No. Points: ", b"No. Points: x"),
    "variable line": (b"\t2\tv(out)\tvoltage\n", b""),
    "data marker": (b"Binary:\n", b"Bin\n"),
    "header cut": (b"Variables:\n", b"Vari"),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", sorted(HEADER_DAMAGE))
def test_garbled_header(raw_bytes, tmp_path, damage):
    old, new = HEADER_DAMAGE[damage]
    assert old in raw_bytes
    damaged = raw_bytes.replace(old, new, 1)
    if damage == "header cut":
        damaged = damaged[: damaged.index(b"Vari") + 4]
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, damaged))


@pytest.mark.ngspice
def test_nan_in_data_block(raw_bytes, tmp_path):
    start = data_start(raw_bytes)
    damaged = raw_bytes[: start + 8] + np.array([np.nan]).tobytes() + raw_bytes[start + 16:]
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(write(tmp_path, damaged))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_bytes(tmp_path, seed):
    data = np.random.default_rng(seed).integers(0, 256, 4096, dtype=np.uint8).tobytes()
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, data))


def test_empty_and_missing(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, b""))
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
