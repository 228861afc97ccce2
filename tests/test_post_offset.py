# offset bench figures

import numpy as np
import pytest

from conftest import run_post

HALF = np.arange(0, 21) * 0.5e-3


def write_range(path, offset, gain):
    """Write the two half sweeps of a linear amplifier whose pins see 0.9 of the source."""
    name = path.name.removesuffix(".txt")
    for direction, sign in (("up", 1), ("down", -1)):
        source = sign * HALF
        vid = 0.9 * source
        rows = [f" {s:.10e}  {v:.10e}  {gain * (v - offset):.10e}" for s, v in zip(source, vid)]
        text = " v-sweep           vid               outd\n" + "\n".join(rows) + "\n"
        (path.parent / f"{name}_{direction}.txt").write_text(text)


@pytest.mark.parametrize("hg, lg", [((1.3e-3, 3.5), (-2.7e-3, 1.2)), ((-2.7e-3, 1.2), (1.3e-3, 3.5))])
def test_offset_of_each_range(tmp_path, hg, lg):
    print(f"checking offsets {hg[0] * 1e3} mV in HG and {lg[0] * 1e3} mV in LG")
    write_range(tmp_path / "offset_hg.txt", *hg)
    write_range(tmp_path / "offset_lg.txt", *lg)
    result = run_post("komra.post_offset", tmp_path)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == [f"offset_hg_mv = {hg[0] * 1e3:.4f}", f"offset_lg_mv = {lg[0] * 1e3:.4f}"]


def test_missing_range_fails(tmp_path):
    write_range(tmp_path / "offset_hg.txt", 1.3e-3, 3.5)
    assert run_post("komra.post_offset", tmp_path).returncode != 0


def test_offset_beyond_sweep_fails(tmp_path):
    write_range(tmp_path / "offset_hg.txt", 1.3e-3, 3.5)
    write_range(tmp_path / "offset_lg.txt", 12e-3, 1.2)
    assert run_post("komra.post_offset", tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_range(tmp_path / "offset_hg.txt", 1.3e-3, 3.5)
    write_range(tmp_path / "offset_lg.txt", -2.7e-3, 1.2)
    text = (tmp_path / "offset_lg_up.txt").read_text()
    (tmp_path / "offset_lg_up.txt").write_text(text.replace("outd", "vout"))
    assert run_post("komra.post_offset", tmp_path).returncode != 0


def test_halves_swapped_fail(tmp_path):
    print("checking halves written under each other's names")
    write_range(tmp_path / "offset_hg.txt", 1.3e-3, 3.5)
    write_range(tmp_path / "offset_lg.txt", -2.7e-3, 1.2)
    up = (tmp_path / "offset_lg_up.txt").read_text()
    (tmp_path / "offset_lg_up.txt").write_text((tmp_path / "offset_lg_down.txt").read_text())
    (tmp_path / "offset_lg_down.txt").write_text(up)
    assert run_post("komra.post_offset", tmp_path).returncode != 0


def test_offset_in_the_falling_half(tmp_path):
    print("checking an offset found only in the falling half")
    write_range(tmp_path / "offset_hg.txt", -6.1e-3, 3.5)
    write_range(tmp_path / "offset_lg.txt", 6.1e-3, 1.2)
    result = run_post("komra.post_offset", tmp_path)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == ["offset_hg_mv = -6.1000", "offset_lg_mv = 6.1000"]
