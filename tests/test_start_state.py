import re
import shutil
import subprocess
from pathlib import Path

import pytest

INCLUDE = Path(__file__).resolve().parents[1] / "benches" / "include"
FILES = [INCLUDE / name for name in ("start_stage.sp", "start_loop.sp", "start_loop_offset.sp",
                                    "start_offset.sp", "start_biasread.sp")]
STATE = re.compile(r"^\* (\d+)  (\S+)  (\S+)  (\S+)  (\S+)  (yes|no)$", re.M)


def states(path):
    return [(int(index), corner, float(vdd), float(temp), float(vddl), fallback)
            for index, corner, vdd, temp, vddl, fallback in STATE.findall(path.read_text())]


def chosen(path, vdd, temp, vddl, folder):
    params = [line for line in path.read_text().splitlines()
              if line.startswith(".param start_state")]
    deck = "\n".join(["* key", f".param vdd = {vdd}", f".param vddl = {vddl}",
                      f".param start_temp = {temp}", *params, "V1 a 0 {start_state}", "R1 a 0 1k",
                      ".control", "op", "echo key=$&v(a)", ".endc", ".end", ""])
    (folder / "key.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "key.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"key=(\S+)", result.stdout)
    assert found, result.stdout + result.stderr
    return int(float(found[1]))


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_state_was_a_plain_operating_point(path):
    table = states(path)
    assert len(table) == 7
    assert [row[0] for row in table] == list(range(7))
    assert all(row[5] == "no" for row in table)


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_each_state_selects_its_own_row(path, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    for index, _, vdd, temp, vddl, _ in states(path):
        assert chosen(path, vdd, temp, vddl, tmp_path) == index


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_a_crossing_takes_the_nearest_state(path, tmp_path):
    table = {row[1] + f"_{row[2]:g}": row[0] for row in states(path)}
    assert chosen(path, 3.0, 105, 1.8, tmp_path) == table["ff_hot_3.6"]
    assert chosen(path, 3.6, -40, 1.62, tmp_path) == table["ss_cold_3.6"]


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_node_has_a_value_for_every_state(path):
    lines = [line for line in path.read_text().splitlines() if line.startswith(".nodeset")]
    assert len(lines) > 200
    for line in lines:
        assert line.count("start_state ==") == 6, line
