import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "include"
sys.path.insert(0, str(INCLUDE))
import start_state  # noqa: E402

FILES = [INCLUDE / name for name in ("start_stage.sp", "start_loop.sp", "start_loop_offset.sp",
                                    "start_offset.sp", "start_biasread.sp")]
STATE = re.compile(r"^\* (\d+)  (\S+)  (\S+)  (\S+)  (\S+)  (yes|no)$", re.M)
LIMITS = ROOT / "signoff" / "bagstack.limits.toml"
CONFIG = ROOT / "signoff" / "bagstack.toml"
CROSSINGS = ROOT / "benches" / "crossings" / "crossings.toml"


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


# GENERATED FILES

@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_state_was_a_plain_operating_point(path):
    table = states(path)
    assert len(table) >= 7
    assert [row[0] for row in table] == list(range(len(table)))
    assert all(row[5] == "no" for row in table)


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_each_state_selects_its_own_row(path, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    for index, _, vdd, temp, vddl, _ in states(path):
        assert chosen(path, vdd, temp, vddl, tmp_path) == index


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
@pytest.mark.parametrize("vdd, temp, vddl", [(3.0, 105, 1.8), (3.6, -40, 1.62), (3.4, 27, 1.8)])
def test_a_crossing_takes_the_nearest_state(path, tmp_path, vdd, temp, vddl):
    table = states(path)
    same = [row for row in table if row[3] == temp and row[4] == vddl]
    nearest = min(same, key=lambda row: abs(row[2] - vdd))
    assert chosen(path, vdd, temp, vddl, tmp_path) == nearest[0]


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_node_has_a_value_for_every_state(path):
    lines = [line for line in path.read_text().splitlines() if line.startswith(".nodeset")]
    assert len(lines) > 200
    for line in lines:
        assert line.count("start_state ==") == len(states(path)) - 1, line


def needed(start_file):
    """(temp, vddl, vdd) of every row and crossing that runs a bench starting from start_file."""
    limits, config, crossings = (tomllib.loads(path.read_text()) for path in (LIMITS, CONFIG, CROSSINGS))
    settled = (INCLUDE / "settled.sp").read_text()

    def uses(bench):
        # a crossings case whose deck is not written yet is skipped by its script
        deck = ROOT / bench.get("deck", "-")
        text = deck.read_text() if deck.is_file() else ""
        return start_file in text or ("settled.sp" in text and start_file in settled)

    benches = {bench["name"] for bench in config["bench"] if uses(bench)}
    found = set()
    for spec in limits["spec"] + config["spec"]:
        if spec["figure"].split(".")[0] not in benches:
            continue
        for corner in limits["corner"]:
            if corner["name"] not in spec.get("corners", [corner["name"]]):
                continue
            vdd = spec.get("at", {}).get("vdd", corner["vdd"])
            for value in vdd if isinstance(vdd, list) else [vdd]:
                found.add((corner["temp"], corner["params"]["vddl"], value))
    if {bench["name"] for bench in crossings["bench"] if uses(bench)} & benches:
        found |= {(corner["temp"], corner["params"]["vddl"], corner["vdd"])
                  for corner in crossings["corner"]}
    return found


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_row_and_crossing_of_its_benches_has_its_own_state(path):
    listed = {(temp, vddl, vdd) for _, _, vdd, temp, vddl, _ in states(path)}
    missing = needed(path.name) - listed
    assert not missing, f"{path.name} has no state at (temp, VDDL, VDDA) {sorted(missing)}"


# STATES TO RUN

def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


CORNERS = '''
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 105
res = "low"
cap = "low"
params = {vddl = 1.8}

[[spec]]
name = "stress"
figure = "stress.worst_v"
at = {vdd = 3.6}
'''


def tags(tmp_path, project, crossings):
    table = start_state.states(write(tmp_path, "limits.toml", CORNERS),
                               write(tmp_path, "config.toml", project),
                               write(tmp_path, "crossings.toml", crossings))
    return [(row["corner"], row["vdd"]) for row in table]


def test_states_take_locked_and_project_supplies(tmp_path):
    project = '[[spec]]\nname = "low"\nfigure = "gain.err_pct"\nat = {vdd = 3.0}\n'
    assert tags(tmp_path, project, "") == [("tt", 3.0), ("tt", 3.3), ("tt", 3.6),
                                           ("ff_hot", 3.0), ("ff_hot", 3.6)]


def test_a_crossing_runs_at_its_twin_corner_and_own_supply(tmp_path):
    crossing = ('[[corner]]\nname = "ff_hot_3v2"\nprocess = "ff"\nvdd = 3.2\ntemp = 105\n'
                'res = "high"\ncap = "high"\nparams = {vddl = 1.8}\n')
    assert tags(tmp_path, "", crossing) == [("tt", 3.3), ("tt", 3.6), ("ff_hot", 3.6),
                                            ("ff_hot", 3.2)]


def test_a_crossing_that_differs_only_in_passives_adds_no_state(tmp_path):
    crossing = ('[[corner]]\nname = "ff_hot_rchigh"\nprocess = "ff"\nvdd = 3.6\ntemp = 105\n'
                'res = "high"\ncap = "high"\nparams = {vddl = 1.8}\n')
    assert tags(tmp_path, "", crossing) == [("tt", 3.3), ("tt", 3.6), ("ff_hot", 3.6)]


def test_a_crossing_without_a_twin_corner_fails(tmp_path):
    crossing = ('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\n'
                'params = {vddl = 1.62}\n')
    with pytest.raises(SystemExit, match="no sign-off corner"):
        tags(tmp_path, "", crossing)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        start_state.states(write(tmp_path, "limits.toml", CORNERS), tmp_path / "none.toml",
                           write(tmp_path, "crossings.toml", ""))
