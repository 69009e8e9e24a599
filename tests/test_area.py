from pathlib import Path

import pytest

from sizing import area

CASE = Path(__file__).resolve().parent / "cases" / "area_known.sp"


def blocks(path=CASE, routing=1.5):
    rows, total, estimate = area.table(*area.leaf_areas(area.read_subckts([path]), "top"), routing)
    return {name: (count, block) for name, count, block in rows}, total, estimate


def test_known_areas_by_block_and_kind():
    found, total, estimate = blocks()
    count, unit = found["unit"]
    assert count == 4
    assert (unit.mim, unit.gate, unit.diffusion, unit.resistor) == pytest.approx((200, 4, 4, 28))
    count, other = found["other"]
    assert count == 3
    assert (other.mim, other.gate, other.diffusion, other.resistor) == pytest.approx((0, 12, 6, 0))
    assert total.devices == pytest.approx(254)
    assert estimate == pytest.approx(381)


def test_routing_factor_scales_the_estimate_only():
    _, total, estimate = blocks(routing=2.0)
    assert total.devices == pytest.approx(254)
    assert estimate == pytest.approx(508)


def test_printed_table(capsys):
    assert area.main([str(CASE), "--top", "top"]) == 0
    lines = capsys.readouterr().out.splitlines()
    stage = next(line for line in lines if line.startswith("stage"))
    assert stage.split()[-2:] == ["254", "381"]


def write(tmp_path, text):
    path = tmp_path / "case.sp"
    path.write_text(text)
    return path


@pytest.mark.parametrize("card, message", [
    ("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 l=0.5 ad=1 as=1 pd=4 ps=4", "no w="),
    ("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=x l=0.5 ad=1 as=1 pd=4 ps=4", "not a number"),
    ("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 pd=4 ps=4", "no ad="),
    ("XR1 a b 0 sky130_fd_pr__res_generic_po l=5", "no w= and no width"),
    ("XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1", "no area rule"),
    ("x1 a b missing", "unknown subcircuit"),
    ("R1 a b 1k", "not a kit device"),
])
def test_garbled_device_fails(tmp_path, capsys, card, message):
    path = write(tmp_path, f".subckt top a b\n{card}\n.ends top\n")
    assert area.main([str(path), "--top", "top"]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_or_top_fails(tmp_path, capsys):
    assert area.main([str(tmp_path / "none.sp"), "--top", "top"]) == 1
    assert area.main([str(CASE), "--top", "absent"]) == 1
    assert "no subcircuit absent" in capsys.readouterr().err
