import shutil
import subprocess

import numpy as np
import pytest

from polar_pa import raw

from conftest import ROOT


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(ROOT / "tests" / "cases" / "sine.sp", folder)
    done = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", ["sine_binary.raw", "sine_ascii.raw"])
def test_reads_what_ngspice_writes(written, name):
    vectors = raw.read(written / name)
    time, a, b = vectors["time"], vectors["v(a)"], vectors["v(b)"]
    expected = 0.5 * np.sin(2 * np.pi * 1e9 * time + np.radians(30))
    assert np.max(np.abs(a - expected)) < 1e-6
    assert np.allclose(b, a / 2, atol=1e-9)
    assert np.allclose(vectors["i(v1)"], -a / 2000, atol=1e-9)


def test_cut_binary_file_fails(written, tmp_path):
    data = (written / "sine_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_ascii_file_fails(written, tmp_path):
    text = (written / "sine_ascii.raw").read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("Values:", "Values:\n0 nonsense", 1))
    with pytest.raises(raw.RawError):
        raw.read(garbled)


def test_missing_file_and_vector_fail(written, tmp_path):
    with pytest.raises(OSError):
        raw.read(tmp_path / "absent.raw")
    vectors = raw.read(written / "sine_binary.raw")
    with pytest.raises(raw.RawError):
        raw.vector(vectors, "v(rf_out)")
