import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bagstack import stress

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
NFET = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
PFET = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
DNW_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20"


# INPUT WRITERS

def write_raw(path, voltages, points=11, step=NS):
    """Write node voltages in ngspice's ascii raw format, one sample a nanosecond."""
    time = np.arange(points) * step
    waves = {}
    for node, values in voltages.items():
        values = np.broadcast_to(np.asarray(values, dtype=float), (points,))
        waves[node] = values
    lines = ["Title: * stress test case", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(waves) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\ttime\ttime"]
    for index, node in enumerate(waves, 1):
        lines.append(f"\t{index}\tv({node})\tvoltage")
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{time[point]:.15e}")
        lines.extend(f"\t{wave[point]:.15e}" for wave in waves.values())
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(path, body):
    path.write_text("* stress test deck\n" + body.strip() + "\n.end\n")
    return path


def run(netlist, raw, substrate="vssa", from_time=None):
    return stress.check(stress.read_netlist(netlist), stress.Waveforms(raw), substrate, from_time)


def peaks(report, name):
    device = next(device for device in report.devices if device.mos.name == name)
    return {quantity: (round(peak.value, 9), round(peak.time / NS, 6))
            for quantity, peak in device.peaks.items()}


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "bagstack.stress", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# KNOWN WAVEFORMS
# Gate, drain, source and body of one NMOS, one sample a nanosecond
GATE = [0, 0.5, 1.0, 1.5, 1.7, 1.2, 0.6, 0, -0.3, 0, 0]
DRAIN = [0.9, 0.9, 0.9, 0.9, 0.9, 1.2, 1.6, 1.1, 0.9, 0.9, 0.9]
SOURCE = 0.2
BODY = 0.1


@pytest.fixture
def single(tmp_path):
    raw = write_raw(tmp_path / "single.raw",
                    {"d": DRAIN, "g": GATE, "s": SOURCE, "b": BODY, "vssa": 0})
    return tmp_path, raw


def test_known_peaks(single):
    folder, raw = single
    deck = write_deck(folder / "nmos.sp", f"XM1 d g s b {NFET}")
    report = run(deck, raw)
    assert peaks(report, "xm1") == {"vgs": (1.5, 4), "vgd": (1.2, 8),
                                     "vds": (1.4, 6), "vgb": (1.6, 4)}
    assert report.worst_v == pytest.approx(1.6, abs=1e-9)
    assert report.devices[0].mos.polarity == "n"


def test_swapped_drain_and_source(single):
    folder, raw = single
    deck = write_deck(folder / "swapped.sp", f"XM1 s g d b {NFET}")
    assert peaks(run(deck, raw), "xm1") == {"vgs": (1.2, 8), "vgd": (1.5, 4),
                                             "vds": (1.4, 6), "vgb": (1.6, 4)}


def test_pmos_takes_magnitudes(tmp_path):
    raw = write_raw(tmp_path / "pmos.raw", {"d": [1.0, 0.6, 0.3, 0.6, 1.0], "g": [1.8, 1.0, 0.25, 1.0, 1.8],
                                            "s": 1.8, "nw": 1.8, "vssa": 0}, points=5)
    deck = write_deck(tmp_path / "pmos.sp", f"XM1 d g s nw {PFET}")
    report = run(deck, raw)
    assert report.devices[0].mos.polarity == "p"
    assert peaks(report, "xm1") == {"vgs": (1.55, 2), "vgd": (0.8, 0), "vds": (1.5, 2),
                                     "vgb": (1.55, 2)}
    assert report.fwd_wells == 0


@pytest.mark.parametrize("gate_source, gate_drain", [(1.6, 1.1), (1.1, 1.6)])
def test_unequal_peaks_in_both_orders(tmp_path, gate_source, gate_drain):
    # VGS peaks at 3 ns and VGD at 7 ns, and VDS and VGB stay below both
    gate = [0, 0, 0, gate_source, 0, 0, 0, gate_drain, 0, 0, 0]
    source = [0, 0, 0, 0, 0, 0, 0, gate_drain - 0.3, 0, 0, 0]
    drain = [0, 0, 0, gate_source - 0.3, 0, 0, 0, 0, 0, 0, 0]
    body = [0, 0, 0, gate_source - 0.2, 0, 0, 0, gate_drain - 0.2, 0, 0, 0]
    raw = write_raw(tmp_path / "order.raw", {"d": drain, "g": gate, "s": source,
                                             "b": body, "vssa": 0})
    deck = write_deck(tmp_path / "order.sp", f"XM1 d g s b {NFET}")
    report = run(deck, raw)
    result = peaks(report, "xm1")
    assert result["vgs"] == (gate_source, 3)
    assert result["vgd"] == (gate_drain, 7)
    quantity, peak = report.devices[0].worst
    assert quantity == ("vgs" if gate_source > gate_drain else "vgd")
    assert peak.value == pytest.approx(1.6, abs=1e-9)
    assert report.worst_v == pytest.approx(1.6, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.65, 1.2), (1.2, 1.65)])
def test_worst_device_in_both_orders(tmp_path, first, second):
    raw = write_raw(tmp_path / "two.raw", {"g1": [0, first, 0], "g2": [0, 0, second],
                                           "vssa": 0}, points=3)
    deck = write_deck(tmp_path / "two.sp", f"XM1 vssa g1 vssa vssa {NFET}\n"
                                           f"XM2 vssa g2 vssa vssa {NFET}")
    report = run(deck, raw)
    assert report.worst.mos.name == ("xm1" if first > second else "xm2")
    assert report.worst_v == pytest.approx(1.65, abs=1e-9)
    assert report.worst.worst[1].time == pytest.approx((1 if first > second else 2) * NS)


def test_from_time_drops_earlier_points(single):
    folder, raw = single
    deck = write_deck(folder / "nmos.sp", f"XM1 d g s b {NFET}")
    report = run(deck, raw, from_time=5 * NS)
    assert peaks(report, "xm1")["vgs"] == (1.0, 5)
    with pytest.raises(stress.StressError, match="no point"):
        run(deck, raw, from_time=20 * NS)


# JUNCTIONS

def test_forward_nwell_source(tmp_path):
    nwell = [1.8, 1.8, 1.8, 1.8, 1.8, 1.5, 1.8, 1.8, 1.8, 1.8, 1.8]
    raw = write_raw(tmp_path / "nwell.raw", {"d": 0.5, "g": 1.8, "s": 1.8, "nw": nwell,
                                             "vssa": 0})
    deck = write_deck(tmp_path / "nwell.sp", f"XM1 d g s nw {PFET}")
    report = run(deck, raw)
    assert report.fwd_wells == 1
    junction = report.forward[0]
    assert (junction.kind, junction.anode, junction.cathode) == ("source/body", "s", "nw")
    assert junction.forward.value == pytest.approx(0.3, abs=1e-9)
    assert junction.forward.time == pytest.approx(5 * NS)


def test_nwell_below_substrate_counts_once(tmp_path):
    # Two PMOS share an n-well that dips 0.25 V under the substrate at 3 ns
    nwell = [0.5, 0.5, 0.5, -0.25, 0.5]
    raw = write_raw(tmp_path / "sub.raw", {"nw": nwell, "x": -0.3, "vssa": 0}, points=5)
    deck = write_deck(tmp_path / "sub.sp", f"XM1 x x x nw {PFET}\nXM2 x x x nw {PFET}")
    report = run(deck, raw)
    assert report.fwd_wells == 1
    junction = report.forward[0]
    assert junction.kind == "n-well/substrate"
    assert junction.devices == ["xm1", "xm2"]
    assert junction.forward.value == pytest.approx(0.25, abs=1e-9)
    assert junction.forward.time == pytest.approx(3 * NS)


def test_substrate_option(tmp_path):
    raw = write_raw(tmp_path / "sub.raw", {"nw": [0.5, 0.5, 0.05], "x": 0, "vsub": 0.3},
                    points=3)
    deck = write_deck(tmp_path / "sub.sp", f"XM1 x x x nw {PFET}")
    with pytest.raises(stress.MissingNodeError, match="vssa"):
        run(deck, raw)
    report = run(deck, raw, substrate="VSUB")
    assert [junction.kind for junction in report.forward] == ["n-well/substrate"]
    assert report.forward[0].forward.value == pytest.approx(0.25, abs=1e-9)


def test_forward_dnw_diode(tmp_path):
    dnw = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.8, 1.0, 1.0, 1.0, 1.0]
    raw = write_raw(tmp_path / "dnw.raw", {"d": 1.5, "g": 1.5, "s": 1.2, "pw": 1.2,
                                           "dnw": dnw, "vssa": 0})
    deck = write_deck(tmp_path / "dnw.sp", f"XM1 d g s pw {NFET}\nXD1 pw dnw {DNW_DIODE}")
    report = run(deck, raw)
    assert report.fwd_wells == 1
    junction = report.forward[0]
    assert (junction.kind, junction.anode, junction.cathode) == ("p-well/DNW", "pw", "dnw")
    assert junction.forward.value == pytest.approx(0.4, abs=1e-9)
    assert junction.forward.time == pytest.approx(6 * NS)
    assert report.unchecked_wells == []


def test_forward_nmos_source_to_body(tmp_path):
    # 0.15 V is forward, a doubled threshold would miss it
    raw = write_raw(tmp_path / "nsb.raw", {"d": 1.0, "g": 1.0, "s": [0, -0.15, 0],
                                           "vssa": 0}, points=3)
    deck = write_deck(tmp_path / "nsb.sp", f"XM1 d g s vssa {NFET}")
    report = run(deck, raw)
    assert [(junction.kind, round(junction.forward.value, 9)) for junction in report.forward] \
        == [("source/body", 0.15)]


def test_reverse_junctions_do_not_count(tmp_path):
    # Every junction of the forward cases, biased the other way or by 0.08 V only
    raw = write_raw(tmp_path / "reverse.raw", {
        "d": 1.5, "g": 1.5, "s": [1.2, 1.2, 1.28], "pw": 1.2, "dnw": [1.8, 1.12, 1.8],
        "pd": 0.5, "pg": 0.5, "ps": 1.8, "nw": [1.8, 1.72, 1.8], "vssa": [0, 0.08, 0],
        "ns": [0.5, 0, 0.5]}, points=3)
    deck = write_deck(tmp_path / "reverse.sp",
                      f"XM1 d g s pw {NFET}\nXD1 pw dnw {DNW_DIODE}\n"
                      f"XM2 pd pg ps nw {PFET}\nXM3 d g ns vssa {NFET}")
    report = run(deck, raw)
    assert report.fwd_wells == 0
    assert report.forward == []
    assert len(report.junctions) == 8
    assert max(junction.forward.value for junction in report.junctions) == pytest.approx(0.08)


def test_pwell_without_dnw_diode_is_listed(tmp_path):
    raw = write_raw(tmp_path / "pw.raw", {"d": 1, "g": 1, "s": 0.5, "pw": 0.5, "vssa": 0},
                    points=2)
    deck = write_deck(tmp_path / "pw.sp", f"XM1 d g s pw {NFET}")
    report = run(deck, raw)
    assert report.unchecked_wells == ["pw"]
    assert "Unchecked p-well pw" in stress.format_report(report)


def test_pwell_in_common_dnw(tmp_path):
    # p-well forward against the deep n-well by 0.3 V at the fourth point, DNW above the substrate
    raw = write_raw(tmp_path / "cdnw.raw", {"d": 1.5, "g": 1.5, "s": 1.4, "pw": [1.0, 1.0, 1.0, 1.3],
                                            "vdda": [1.0, 1.0, 1.0, 1.0], "vssa": 0}, points=4)
    deck = write_deck(tmp_path / "cdnw.sp", f"XM1 d g s pw {NFET}")
    report = stress.check(stress.read_netlist(deck), stress.Waveforms(raw), "vssa", dnw="vdda")
    assert report.unchecked_wells == []
    forward = {(junction.kind, junction.anode): junction.forward.value for junction in report.forward}
    assert forward == {("p-well/DNW", "pw"): pytest.approx(0.3)}
    # the same p-well under a DNW that stays 0.5 V above it counts nothing
    raw = write_raw(tmp_path / "cdnw2.raw", {"d": 1.5, "g": 1.5, "s": 1.2, "pw": 1.0,
                                             "vdda": 1.5, "vssa": 0}, points=4)
    report = stress.check(stress.read_netlist(deck), stress.Waveforms(raw), "vssa", dnw="vdda")
    assert report.fwd_wells == 0 and len(report.junctions) == 4
    assert report.worst_v == pytest.approx(0.5)


# HIERARCHY FROM NGSPICE

@pytest.fixture(scope="module")
def hierarchy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hier2")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result = subprocess.run([ngspice, "-b", str(CASES / "hier2.sp")], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("raw", ["hier2_ascii.raw", "hier2_bin.raw"])
def test_two_level_hierarchy(hierarchy, raw):
    report = run(CASES / "hier2.sp", hierarchy / raw)
    assert sorted(device.mos.name for device in report.devices) == \
        ["xtop.xmp", "xtop.xn.xm1", "xtop.xn.xm2"]
    mos = {device.mos.name: device.mos for device in report.devices}
    assert mos["xtop.xn.xm2"].gate == "xtop.xn.gl"
    assert mos["xtop.xn.xm1"].drain == "xtop.net1"
    assert mos["xtop.xmp"].body == "xtop.nw"

    expected = {
        "xtop.xn.xm1": {"vgs": (1.5, 4), "vgd": (1.3, 7), "vds": (1.6, 7), "vgb": (1.5, 4)},
        "xtop.xn.xm2": {"vgs": (1.4, 5), "vgd": (0.9, 7), "vds": (1.6, 7), "vgb": (1.4, 5)},
        "xtop.xmp": {"vgs": (1.7, 0), "vgd": (1.3, 7), "vds": (1.5, 0), "vgb": (1.7, 0)},
    }
    for name, values in expected.items():
        measured = {quantity: (round(value, 6), time)
                    for quantity, (value, time) in peaks(report, name).items()}
        assert measured == values, name

    assert report.worst_v == pytest.approx(1.7, abs=1e-6)
    assert len(report.junctions) == 8
    assert sorted((junction.devices[0], junction.kind) for junction in report.forward) == \
        [("xtop.xn.xm1", "source/body"), ("xtop.xn.xm2", "source/body")]
    assert all(junction.forward.value == pytest.approx(0.3, abs=1e-6) for junction in report.forward)
    assert all(junction.forward.time == pytest.approx(9 * NS) for junction in report.forward)


def test_truncated_binary_raw(hierarchy, tmp_path):
    data = (hierarchy / "hier2_bin.raw").read_bytes()
    damaged = tmp_path / "truncated.raw"
    damaged.write_bytes(data[:len(data) - 100])
    with pytest.raises(stress.RawFileError):
        stress.Waveforms(damaged)


def test_command_prints_figures(hierarchy):
    result = command(CASES / "hier2.sp", hierarchy / "hier2_bin.raw", "--limit-v", "1.65")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "worst_v = 1.7000" in lines
    assert "fwd_wells = 2" in lines
    assert "1 device(s) over 1.65 V" in lines
    assert any(line.startswith("xtop.xmp") and "over" in line for line in lines)


# NETLIST READING

def test_comments_continuations_and_case(tmp_path):
    raw = write_raw(tmp_path / "case.raw", {"d": 1, "g": 1.25, "s": 0, "vssa": 0}, points=2)
    deck = write_deck(tmp_path / "case.sp", """
.PARAM wide=2
* a comment line
XM1 D G S VSSA SKY130_FD_PR__NFET_01V8 ; the device
* comment inside a continued line
+ W = {wide * 0.5} l=0.15 $ ngspice comment
XM2 d g GND vssa sky130_fd_pr__nfet_01v8
R1 d 0 1k $comment
C1 g gnd 1p
.control
this is not a device
.endc
""")
    report = run(deck, raw)
    assert [device.mos for device in report.devices] == \
        [stress.Mos("xm1", "nfet_01v8", "n", "d", "g", "s", "vssa"),
         stress.Mos("xm2", "nfet_01v8", "n", "d", "g", "0", "vssa")]
    assert report.worst_v == pytest.approx(1.25)


def test_includes_and_model_files(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "libs.tech").mkdir()
    (tmp_path / "libs.tech" / "models.spice").write_text("1 this file is never read\n")
    (tmp_path / "ip" / "cell.sp").write_text(
        ".include devices.sp\n.subckt cell a b\nXa a b unit\n.ends\n")
    (tmp_path / "ip" / "devices.sp").write_text(
        f".subckt unit p q\nXM1 p q p p {PFET}\n.ends unit\n")
    monkeypatch.setenv("ROOT", str(tmp_path))
    deck = write_deck(tmp_path / "top.sp", f"""
.include $ROOT/libs.tech/models.spice
.include "${{ROOT}}/ip/cell.sp"
X1 a b cell
""")
    raw = write_raw(tmp_path / "inc.raw", {"a": 1.8, "b": 0.3, "vssa": 0}, points=2)
    report = run(deck, raw)
    assert [device.mos.name for device in report.devices] == ["x1.xa.xm1"]
    assert report.worst_v == pytest.approx(1.5)


def test_flat_extracted_netlist(tmp_path):
    raw = write_raw(tmp_path / "flat.raw", {"out": 1.0, "in": 0.4, "vdda": 1.8, "vssa": 0},
                    points=2)
    deck = write_deck(tmp_path / "flat.sp", """
.subckt cell out in vdda vssa
M1000 out in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
M1001 out in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
D0 vssa out sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ends
Xc out in vdda vssa cell
""")
    report = run(deck, raw)
    assert {device.mos.name: device.mos.polarity for device in report.devices} == \
        {"xc.m1000": "n", "xc.m1001": "p"}
    assert peaks(report, "xc.m1001")["vgs"] == (1.4, 0)
    assert [junction.kind for junction in report.junctions].count("diode_pw2nd_05v5") == 1


# FAILURES

@pytest.mark.parametrize("line, message", [
    ("M1 d g s", "cannot parse MOS line"),
    ("M2 d g s b nshort w=1", "cannot tell NMOS from PMOS"),
    ("XM1 d g s b nokit_nfet_01v8 w=1", "unknown subcircuit"),
    ("XM1 d g s sky130_fd_pr__nfet_01v8 w=1", "takes 4 nodes"),
    ("X1", "cannot parse instance line"),
    ("1R d g 1k", "cannot parse device line"),
    ("R1 d", "cannot parse device line"),
    (".include missing.sp", "cannot find include file"),
    (".include $NOKIT_UNSET_PATH/a.sp", "not set"),
    (".subckt open a b", "has no .ends"),
    (".ends", ".ends without .subckt"),
])
def test_netlist_errors(tmp_path, line, message):
    raw = write_raw(tmp_path / "ok.raw", {"d": 1, "g": 1, "s": 0, "b": 0, "vssa": 0}, points=2)
    deck = write_deck(tmp_path / "bad.sp", f"XM0 d g s b {NFET}\n{line}")
    with pytest.raises(stress.NetlistError, match=message):
        run(deck, raw)
    result = command(deck, raw)
    assert result.returncode != 0
    assert "worst_v" not in result.stdout and "fwd_wells" not in result.stdout
    assert message in result.stderr


def test_port_count_mismatch(tmp_path):
    deck = write_deck(tmp_path / "ports.sp", f".subckt cell a b c\nXM1 a b c c {NFET}\n.ends\n"
                                             "X1 a b cell")
    with pytest.raises(stress.NetlistError, match="has 2 nodes, cell has 3 ports"):
        stress.read_netlist(deck)


def test_missing_node_fails(tmp_path):
    raw = write_raw(tmp_path / "partial.raw", {"d": 1, "g": 1.2, "vssa": 0}, points=2)
    deck = write_deck(tmp_path / "missing.sp", f"XM1 d g s vssa {NFET}")
    with pytest.raises(stress.MissingNodeError, match=r"node\(s\) s$"):
        run(deck, raw)
    result = command(deck, raw)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no vector for node(s) s" in result.stderr


def test_no_mos_fails(tmp_path):
    raw = write_raw(tmp_path / "r.raw", {"a": 1, "vssa": 0}, points=2)
    deck = write_deck(tmp_path / "r.sp", "R1 a 0 1k")
    with pytest.raises(stress.StressError, match="no MOS device"):
        run(deck, raw)


def garbled_files(folder):
    good = write_raw(folder / "good.raw", {"d": 1, "g": 1.2, "s": 0, "vssa": 0}, points=4)
    text = good.read_text()
    cases = {
        "missing": None,
        "empty": "",
        "truncated": text[:len(text) * 2 // 3],
        "letters": text.replace("1.200000000000000e+00", "1.2oo", 1),
        "nan": text.replace("1.200000000000000e+00", "nan", 1),
        "backwards": text.replace(" 3\t3.000000000000000e-09", " 3\t1.000000000000000e-10"),
        "noise": "Q\x00\x13\x9f" * 200,
    }
    paths = {}
    for name, content in cases.items():
        path = folder / f"{name}.raw"
        if content is not None:
            path.write_bytes(content.encode("latin-1"))
        paths[name] = path
    return paths


@pytest.mark.parametrize("case", ["missing", "empty", "truncated", "letters", "nan",
                                  "backwards", "noise"])
def test_garbled_raw_fails(tmp_path, case):
    raw = garbled_files(tmp_path)[case]
    deck = write_deck(tmp_path / "nmos.sp", f"XM1 d g s vssa {NFET}")
    with pytest.raises(stress.RawFileError):
        run(deck, raw)
    result = command(deck, raw)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("stress: error:")
