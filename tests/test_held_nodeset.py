import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "include" / "held_nodeset.py"
RAW = Path(__file__).resolve().parent / "cases" / "held_tran_raw.txt"
DECK = "* loop\n.param acrun = 0\nR1 outp 0 1k\n.control\nshell python3 held_nodeset.py held.raw loop_ac.sp\n.endc\n.end\n"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "held.raw", "loop_ac.sp"], cwd=folder,
                          capture_output=True, text=True)


def test_last_point_becomes_nodesets(tmp_path):
    shutil.copy(RAW, tmp_path / "held.raw")
    (tmp_path / "run.sp").write_text(DECK)
    assert run(tmp_path).returncode == 0
    text = (tmp_path / "loop_ac.sp").read_text()
    assert ".param acrun = 1" in text and ".param acrun = 0" not in text
    assert "v(outp)=1.6572" in text and "v(xota.cs)=2.1743" in text
    assert "v(outp)=1.5 " not in text and "i(vdda)" not in text
    assert ".control" not in text and text.rstrip().endswith(".end")


def test_deck_without_the_switch_fails(tmp_path):
    shutil.copy(RAW, tmp_path / "held.raw")
    (tmp_path / "run.sp").write_text(DECK.replace(".param acrun = 0\n", ""))
    assert run(tmp_path).returncode != 0


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "held.raw").write_text(RAW.read_text().rsplit("\t", 2)[0])
    (tmp_path / "run.sp").write_text(DECK)
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("count", [0, 2])
def test_deck_must_be_one(tmp_path, count):
    shutil.copy(RAW, tmp_path / "held.raw")
    for number in range(count):
        (tmp_path / f"run{number}.sp").write_text(DECK)
    assert run(tmp_path).returncode != 0
