import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import ramp, rawfile, startup

CASES = Path(__file__).parent / "cases"


def truncated_copy(tmp_path, name):
    target = tmp_path / name
    shutil.copy(CASES / "rc.raw", target)
    data = target.read_bytes()
    target.write_bytes(data[: len(data) - 1000])
    return target


def test_real_raw_file_reads():
    raw = rawfile.read(CASES / "rc.raw")
    assert raw.names == ["time", "v(in)", "v(out)"]
    assert raw.vectors["time"][-1] == pytest.approx(20e-6)
    assert np.max(raw.vectors["v(out)"]) > 1.7


def test_truncated_raw_file_raises(tmp_path):
    with pytest.raises(ValueError, match="truncated"):
        rawfile.read(truncated_copy(tmp_path, "rc.raw"))


def test_truncated_raw_file_stops_ramp_and_startup(tmp_path):
    with pytest.raises(ValueError):
        ramp.main(["--raw", str(truncated_copy(tmp_path, "ramp.raw"))])
    with pytest.raises(ValueError):
        startup.main(["--raw", str(truncated_copy(tmp_path, "startup.raw"))])


def test_raw_file_without_the_vectors_raises():
    with pytest.raises(ValueError, match="missing vectors"):
        ramp.main(["--raw", str(CASES / "rc.raw")])
