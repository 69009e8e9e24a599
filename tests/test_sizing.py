import csv
import math

import numpy as np
import pytest

from sizing import size, sweep

NFET = "sky130_fd_pr__nfet_01v8"


# CELLS AGAINST THEIR SIZING

@pytest.mark.parametrize("cell", size.CELLS)
def test_cell_matches_sizing(cell):
    netlist = size.IP / f"{cell}.sp"
    assert netlist.is_file(), f"ip/{cell}.sp does not exist"
    devices = size.netlist_mos(netlist, cell)
    if not (size.SIZING / f"{cell}.toml").is_file():
        if devices:
            pytest.fail(f"{cell} has {len(devices)} MOS ({', '.join(sorted(devices))}) "
                        f"but no sizing/{cell}.toml")
        return
    assert size.mismatches(cell) == []


# TABLES

def test_every_table_is_present():
    for model, lengths in sweep.LENGTHS.items():
        for length in lengths:
            for corner in sweep.corners():
                path = sweep.table_path(model, length, corner)
                assert path.is_file(), f"{path.name} is missing, run python -m sizing.sweep"
                with path.open() as handle:
                    assert handle.readline().rstrip("\n") == sweep.HEADER, path.name


def table_row(model, length, vds, vsb, vgs):
    path = sweep.table_path(model, length, "tt")
    with path.open() as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if (float(row["vds"]), float(row["vsb"]), float(row["vgs"])) == (vds, vsb, vgs):
                return row
    raise AssertionError(f"no row at vds {vds}, vsb {vsb}, vgs {vgs} in {path.name}")


def test_width_at_a_table_point():
    row = table_row("nfet_01v8", 0.5, 0.5, 0.0, 0.7)
    per_um, ratio = float(row["id_ua_um"]), float(row["gm_us_um"]) / float(row["id_ua_um"])
    device = {"names": ["XM1"], "model": "nfet_01v8", "l": 0.5, "gm_id": ratio,
              "reason": "table point"}
    single = size.size_device({**device, "id_ua": 40.0})
    double = size.size_device({**device, "id_ua": 80.0})
    assert single.w == pytest.approx(40.0 / per_um, rel=2e-3)
    assert double.w == pytest.approx(2 * single.w, abs=0.011)
    assert single.vgs == pytest.approx(0.7, abs=2e-3)


# SYNTHETIC TABLE
# Long-channel square law, 2 uA/um at 0.2 V overdrive, and 1 mS/um per volt of overdrive at VDS = 0

THRESHOLD = 0.4


def synthetic(vgs, vsb):
    overdrive = np.maximum(vgs - THRESHOLD - 0.1 * vsb, 0.0)
    return 50.0 * overdrive**2 + 1e-9, 100.0 * overdrive, 1000.0 * overdrive


@pytest.fixture
def tables(tmp_path):
    vgs = np.round(np.arange(0, 1.8001, 0.1), 3)
    rows = []
    for vsb in (0.0, 0.5, 1.0):
        for vds in (0.0, 0.2, 0.5, 0.9):
            current, gm, gds = synthetic(vgs, vsb)
            scale = 1 + 0.1 * vds  # channel-length modulation, so VDS changes the current
            for point in range(len(vgs)):
                rows.append((vds, vsb, vgs[point], current[point] * scale, gm[point] * scale,
                             gds[point], THRESHOLD, 1.0))
    sweep.write_table(sweep.table_path("nfet_01v8", 0.5, "tt", tmp_path), rows)
    return tmp_path


def test_square_law_width(tables):
    # gm/ID = 2/Vov, so gm/ID 10 puts Vov at 0.2 V and id at 2 uA/um x 1.05 (VDS 0.5)
    device = {"names": ["XM1"], "model": "nfet_01v8", "l": 0.5, "id_ua": 21.0, "gm_id": 10,
              "reason": "square law"}
    result = size.size_device(device, tables=tables)
    assert result.w == pytest.approx(10.0, rel=5e-3)
    assert result.vgs == pytest.approx(THRESHOLD + 0.2, abs=2e-3)
    assert size.size_device({**device, "id_ua": 42.0}, tables=tables).w == \
        pytest.approx(20.0, rel=5e-3)


def test_interpolates_vds_and_vsb(tables):
    # VDS 0.35 is halfway between 0.2 and 0.5, VSB 0.25 moves the threshold by 25 mV
    device = {"names": ["XM1"], "model": "nfet_01v8", "l": 0.5, "id_ua": 20.0, "gm_id": 10,
              "vds": 0.35, "vsb": 0.25, "reason": "between curves"}
    result = size.size_device(device, tables=tables)
    expected = 20.0 / (2.0 * math.sqrt(1.02 * 1.05))
    assert result.w == pytest.approx(expected, rel=5e-3)
    assert result.vgs == pytest.approx(THRESHOLD + 0.025 + 0.2, abs=3e-3)


def test_switch_and_fixed_widths(tables):
    switch = {"names": ["XS1"], "model": "nfet_01v8", "l": 0.5, "ron_ohm": 250, "vgs": 1.2,
              "vsb": 0.5, "reason": "switch"}
    # gds = 1 mS/um x (1.2 - 0.45) V, so 250 ohm needs 1 / (250 x 0.75 mS) = 5.33 um
    assert size.size_device(switch, tables=tables).w == pytest.approx(5.33, abs=0.011)
    assert size.size_device({**switch, "ron_ohm": 500}, tables=tables).w == \
        pytest.approx(2.67, abs=0.011)
    fixed = {"names": ["XI1"], "model": "nfet_01v8", "l": 0.15, "w": 0.42, "reason": "inverter"}
    assert size.size_device(fixed, tables=tables) == size.Size("nfet_01v8", 0.42, 0.15, "fixed")


@pytest.mark.parametrize("change, message", [
    ({"gm_id": 40}, "above the table's peak"),
    ({"gm_id": 0.5}, "below the table's"),
    ({"vds": 1.5}, "outside the table"),
    ({"l": 0.7}, "no table"),
    ({"model": "nokit_nfet"}, "is not one of"),
    ({"gmid": 10}, "unknown key"),
    ({"w": 1.0}, "a fixed w takes no"),
])
def test_sizing_errors(tables, change, message):
    device = {"names": ["XM1"], "model": "nfet_01v8", "l": 0.5, "id_ua": 20.0, "gm_id": 10,
              "reason": "errors", **change}
    with pytest.raises(size.SizingError, match=message):
        size.size_device(device, tables=tables)


# OWN WIDTH

def table_point(model, length, vds, vgs, width):
    row = table_row(model, length, vds, 0.0, vgs)
    per_um, ratio = float(row["id_ua_um"]), float(row["gm_us_um"]) / float(row["id_ua_um"])
    return {"names": ["XM1"], "model": model, "l": length, "vds": vds, "gm_id": ratio,
            "id_ua": per_um * width, "reason": "table point"}


def test_own_width_keeps_10_um_and_widens_a_wide_pfet():
    # both share one deck; the input pair's bin carries about 5 % under the 10 um density
    at_10 = size.size_device(table_point("nfet_01v8", 0.5, 0.5, 0.7, 10.0))
    wide = size.size_device(table_point("pfet_01v8", 0.5, 0.9, 1.1, 48.0))
    assert at_10.w == pytest.approx(10.0, rel=2e-3)
    assert wide.w == pytest.approx(48.0, rel=2e-3)
    kept, grown = size.at_own_width([at_10, wide])
    assert kept.w == pytest.approx(10.0, rel=5e-3)
    assert grown.w / wide.w - 1 == pytest.approx(0.05, abs=0.015)
    assert (grown.table_w, grown.vgs, grown.target) == (wide.w, wide.vgs, wide.target)


def test_own_width_of_a_switch():
    switch = {"names": ["XS1"], "model": "nfet_01v8", "l": 0.15, "ron_ohm": 7000, "vgs": 0.9,
              "vsb": 0.9, "reason": "narrow switch"}
    table = size.size_device(switch)
    own, = size.at_own_width([table])
    # at about 1 um the kit conducts some 40 % under the 10 um table
    assert own.w > 1.3 * table.w


def test_fixed_widths_need_no_simulation(monkeypatch):
    monkeypatch.setattr(size, "NGSPICE", "no-such-ngspice")
    fixed = size.Size("nfet_01v8", 0.42, 0.15, "fixed")
    assert size.at_own_width([fixed]) == [fixed]


def fresh(width=5.0):
    return size.Size("nfet_01v8", width, 0.35, "gm/ID 10 at 50 uA", 0.75, 0.5, 0.0, 50.0, width)


@pytest.fixture
def uncached(monkeypatch):
    monkeypatch.setattr(size, "_own", {})


def test_missing_ngspice_raises(monkeypatch, uncached):
    monkeypatch.setattr(size, "NGSPICE", "no-such-ngspice")
    with pytest.raises(size.SizingError, match="not on PATH"):
        size.at_own_width([fresh()])


def test_failed_simulation_raises(monkeypatch, tmp_path, uncached):
    failing = tmp_path / "ngspice"
    failing.write_text("#!/bin/sh\necho 'Error: no such model' >&2\nexit 1\n")
    failing.chmod(0o755)
    monkeypatch.setattr(size, "NGSPICE", str(failing))
    with pytest.raises(size.SizingError, match="ngspice failed(.|\n)*no such model"):
        size.at_own_width([fresh()])


def test_a_width_outside_the_kit_raises(uncached):
    # no bin of the kit holds 0.1 um
    with pytest.raises(size.SizingError, match="ngspice failed"):
        size.at_own_width([fresh(0.1)])


# NETLIST COMPARISON

TOML = """
[[device]]
names = ["XM1A", "XM1B"]
model = "nfet_01v8"
l = 0.5
id_ua = 21.0
gm_id = 10
reason = "pair"
[[device]]
names = ["XI1"]
model = "nfet_01v8"
l = 0.15
w = 0.42
reason = "inverter"
"""


def mos_line(name, w, l=0.5, junctions=True, model=NFET):
    line = f"{name} d g s b {model} w={w} l={l}"
    if junctions:
        area, perimeter = 0.29 * w, 2 * (w + 0.29)
        line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    return line + " ; reason\n"


def check(tables, lines):
    (tables / "unit.toml").write_text(TOML)
    netlist = tables / "unit.sp"
    netlist.write_text(".subckt unit d g s b\n" + "".join(lines) + ".ends unit\n")
    return size.mismatches("unit", netlist, folder=tables, tables=tables, own_width=False)


def test_matching_cell_passes(tables):
    lines = [mos_line("XM1A", 10.1), mos_line("XM1B", 9.9), mos_line("XI1", 0.42, 0.15)]
    assert check(tables, lines) == []


@pytest.mark.parametrize("lines, message", [
    ([mos_line("XM1A", 10.3), mos_line("XM1B", 10), mos_line("XI1", 0.42, 0.15)], "sizing gives"),
    ([mos_line("XM1A", 10, 0.35), mos_line("XM1B", 10), mos_line("XI1", 0.42, 0.15)], "l=0.35"),
    ([mos_line("XM1A", 10), mos_line("XM1B", 10), mos_line("XI1", 0.43, 0.15)], "fixed at"),
    ([mos_line("XM1A", 10, junctions=False), mos_line("XM1B", 10),
      mos_line("XI1", 0.42, 0.15)], "lacks ad, as, pd, ps"),
    ([mos_line("XM1A", 10), mos_line("XI1", 0.42, 0.15)], "not in unit.sp"),
    ([mos_line("XM1A", 10), mos_line("XM1B", 10), mos_line("XI1", 0.42, 0.15),
      mos_line("XM9", 1)], "is not in the toml"),
    ([mos_line("XM1A", 10), mos_line("XM1B", 10, model="sky130_fd_pr__nfet_01v8_lvt"),
      mos_line("XI1", 0.42, 0.15)], "the toml says nfet_01v8"),
])
def test_mismatches_are_found(tables, lines, message):
    problems = check(tables, lines)
    assert len(problems) == 1, problems
    assert message in problems[0]


def test_cell_without_toml(tmp_path):
    netlist = tmp_path / "bare.sp"
    netlist.write_text(f".subckt bare a b\n{mos_line('XM1', 1)}.ends\n")
    assert "no sizing/bare.toml" in size.mismatches("bare", netlist, folder=tmp_path)[0]
    netlist.write_text(".subckt bare a b\nR1 a b 1k\n.ends\n")
    assert size.mismatches("bare", netlist, folder=tmp_path) == []
    with pytest.raises(size.SizingError, match="no .subckt other"):
        size.netlist_mos(netlist, "other")
