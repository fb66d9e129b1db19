import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import draw  # noqa: E402


class Stop(Exception):
    pass


def test_pcell_build_has_its_own_temp_dir(tmp_path, monkeypatch):
    seen = {}

    def fake_run(command, check, env):
        seen["env"] = env
        raise Stop

    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(Stop):
        draw.make_pcells({"r": ("rppd", 1, 5)}, tmp_path)
    assert seen["env"]["TMPDIR"] == str(tmp_path)


def test_two_builds_get_different_temp_dirs(tmp_path, monkeypatch):
    dirs = []

    def fake_run(command, check, env):
        dirs.append(env["TMPDIR"])
        raise Stop

    monkeypatch.setattr(subprocess, "run", fake_run)
    for name in ("first", "second"):
        (tmp_path / name).mkdir()
        with pytest.raises(Stop):
            draw.make_pcells({"r": ("rppd", 1, 5)}, tmp_path / name)
    assert dirs[0] != dirs[1]
