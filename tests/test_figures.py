"""Datasheet figure tests."""

import pathlib
import shutil
import subprocess
import sys

import pytest

pytest.importorskip("matplotlib")

from drover.figures import Run, access_by_transition, read_waveforms
from drover.read import default_probes
from conftest import synthetic_read

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def figures(*arguments):
    return subprocess.run([sys.executable, "-m", "drover.figures", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_raw_fails(tmp_path):
    result = figures("--run", f"tt={tmp_path / 'tt'}", "--waveforms", "tt", "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "no raw file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_truncated_raw_fails(tmp_path):
    # cut an ngspice raw file short, as a run stopped mid-write leaves it
    shutil.copy(CASES / "edge.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "edge.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = (tmp_path / "edge.raw").read_bytes()
    (tmp_path / "read4g.raw").write_bytes(data[: len(data) * 2 // 3])
    result = figures("--run", f"tt={tmp_path}", "--waveforms", "tt", "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "figures failed" in result.stderr
    assert not list(tmp_path.glob("out/*.png"))


def test_draws_both_figures(tmp_path):
    reads = [62, 63, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    delays = [0, 0, 120e-12] + [60e-12] * 9
    probes = default_probes()
    waves, plan = synthetic_read(reads, delays, planes=3, polarity=(1, 1, 1))
    plan["frequency"] = 1 / plan["period"]
    run = Run("tt", waves, plan, probes, "synthetic")
    assert run.details["worst_access"][0] == 2

    read_waveforms(run, plan, probes, "read4g", tmp_path / "read_waveforms_tt.png")
    access_by_transition([run], plan, 160.0, "read4g", tmp_path / "access_by_transition.png")
    for name in ("read_waveforms_tt.png", "access_by_transition.png"):
        assert 0 < (tmp_path / name).stat().st_size < 150 * 1024
