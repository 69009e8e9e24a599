import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bagstack import model, stress  # noqa: E402

SAR_LOAD = 2e-12                 # a side, as in the stage benches
AMPLIFY_NS = 97.4                # PH2 rises at 1100 ns and the gain bench reads at 1197.4 ns
SETTLE_NS = 80.0
SETTLE_STEP = 1.0                # outputs are reset every PH1, so a phase moves vod by 1 V at most
AC_SWEEP = "dec 20 1k 3g"
NOISE_SWEEP = "dec 20 1k 4g"     # .noise stops short of its end frequency
DC_SWEEP = "-1.05 1.05 0.025"    # vod, +-0.5 V a side and a little beyond
SIM_SECONDS = 900


class BenchError(Exception):
    pass


# NETLIST

def subcircuits(path):
    """Every .subckt of a netlist: its ports and its element lines, continuations joined."""
    cells, name = {}, None
    for line, _ in stress.logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name]["body"].append(line)
    return cells


def capacitors(cell):
    """Two-terminal capacitors of a cell: name, both nodes, device text and element letter."""
    found = []
    for line in cell["body"]:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "c" and len(words) >= 4:
            found.append((words[0], words[1].upper(), words[2].upper(), " ".join(words[3:]), "c"))
        elif letter == "x" and len(words) >= 4 and "cap" in words[3].lower():
            found.append((words[0], words[1].upper(), words[2].upper(), " ".join(words[3:]), "x"))
    return found


def instance(name, cell_name, ports, nodes):
    """Instance line that wires the ports named in nodes there, the rest to nodes of their own name."""
    wired = [nodes.get(port.upper(), port.lower()) for port in ports]
    return f"{name} {' '.join(wired)} {cell_name}"


# NGSPICE

def run_ngspice(run_dir, deck_name, text):
    deck = run_dir / deck_name
    deck.write_text(text)
    log = run_dir / (deck.stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with log.open("w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment, timeout=SIM_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck_name}: ngspice ran past {SIM_SECONDS} s") from error
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited with {result.returncode}, see {log}")
    for bad in ("Error", "error:", "Transient op", "singular", "Timestep too small"):
        if bad in output:
            raise BenchError(f"{deck_name}: ngspice printed '{bad}', see {log}")
    return output


def echoed(output, prefix):
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == prefix:
            values[words[1]] = float(words[2])
    return values


def columns(path, count):
    """wrdata file with its x column repeated before each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count:
        raise BenchError(f"{path.name}: {data.shape[1]} columns, expected {count}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: values that are not numbers")
    return data


# CAPACITORS
# Every capacitor of the gain network and the CMFB is measured alone at 1 MHz, so the kit's
# corner and any sizing slip reach the model.

def network_capacitances(run_dir, header, cells):
    lines = ["* model: capacitors of the gain network and the CMFB", f".include {header}"]
    found = []
    for cell_name in ("gainnet", "cmfb"):
        if cell_name not in cells:
            raise BenchError(f"no subcircuit {cell_name} in the netlist")
        for name, node_a, node_b, device, letter in capacitors(cells[cell_name]):
            k = len(found)
            found.append((cell_name, name, node_a, node_b))
            lines.append(f"V{k} m{k} 0 dc 0 ac 1")
            lines.append(f"{letter}{k} m{k} 0 {device}")
    lines += [".control", "ac lin 1 1meg 1meg"]
    for k in range(len(found)):
        lines.append(f"let c{k} = -imag(i(v{k}))/(2*pi*1e6)")
        lines.append(f'echo "cap {k} $&c{k}"')
    lines += [".endc", ".end", ""]
    measured = echoed(run_ngspice(run_dir, "caps.sp", "\n".join(lines)), "cap")
    if len(measured) != len(found):
        raise BenchError(f"caps.sp: read {len(measured)} of {len(found)} capacitors")
    return [(cell, name, a, b, measured[str(k)]) for k, (cell, name, a, b) in enumerate(found)]


def sum_between(caps, cell, node_a, node_b):
    pair = {node_a, node_b}
    return sum(value for c, _, a, b, value in caps if c == cell and {a, b} == pair)


def network(caps):
    """Per-side network values, averaged over the two sides."""
    sides = []
    for gate, plate, feedback, out in (("VGP", "BP", "FP", "OUTP"), ("VGN", "BN", "FN", "OUTN")):
        cs = sum_between(caps, "gainnet", gate, plate)
        cf = sum_between(caps, "gainnet", gate, feedback)
        other = "VGN" if gate == "VGP" else "VGP"
        cp = sum_between(caps, "gainnet", gate, "VSSA") + 2 * sum_between(caps, "gainnet", gate, other)
        cc = sum_between(caps, "cmfb", "CTRL", out)
        cout = (SAR_LOAD + sum_between(caps, "gainnet", feedback, "VSSA")
                + sum_between(caps, "cmfb", out, "VSSA") + cc)
        for label, value in (("Cs", cs), ("Cf", cf), ("Cc", cc)):
            if value <= 0:
                raise BenchError(f"no {label} found on {gate} ({out}) in the netlist")
        sides.append({"cs": cs, "cf": cf, "cp": cp, "cc": cc, "cout": cout})
    return {key: (sides[0][key] + sides[1][key]) / 2 for key in sides[0]}


# OTA BLOCK BENCH
# The OTA and its bias with a DC servo on each loop. The servos reach the OTA through 1 MH, so
# in AC the gates and outputs are held by 1 F to the drive sources and the OTA's port currents
# are read through 0 V sources, which gives its differential half-circuit admittances.

def ota_deck(header, netlist, cells, caps):
    if "bias" not in cells:
        raise BenchError("no subcircuit bias in the netlist")
    ota_ports = subcircuits(ROOT / "ip" / "ota.sp")["ota"]["ports"]
    bias_line = instance("xbias", "bias", cells["bias"]["ports"], {"VSSA": "0"})
    ota_line = instance("xota", "ota", ota_ports, {"VSSA": "0", "VDDA": "vddo", "VGP": "vgpo",
                                                  "VGN": "vgno", "OUTP": "outpo", "OUTN": "outno"})
    return f"""* model: OTA block bench
.include {header}
.include {netlist}
.include {ROOT}/ip/ota.sp
* the static transfer is read to nanovolts
.options reltol=1e-7 vntol=1e-12 abstol=1e-16

* SUPPLIES AND BIAS
.param acdd = 0 acin = 1 acout = 0 cforce = 1
VDDA vdda 0 dc {{vdd}} ac {{acdd}}
VDDO vddo 0 dc {{vdd}} ac {{acdd}}
IREF 0 iref 20u
RIREF iref 0 10meg
{bias_line}
{ota_line}
VMGP vgp vgpo 0
VMGN vgn vgno 0
VMOP outp outpo 0
VMON outn outno 0

* SERVOS, DC ONLY
VT vt 0 0
EGP gps 0 value={{v(vicm) + 0.5*(v(outp) - v(outn) - v(vt))}}
EGN gns 0 value={{v(vicm) - 0.5*(v(outp) - v(outn) - v(vt))}}
LGP gps vgp 1e6
LGN gns vgn 1e6
ECM ctrls 0 value={{v(vcmref) + 20*(0.5*(v(outp) + v(outn)) - vdd/2)}}
LCM ctrls ctrl 1e6
CCP ctrl outp {caps["cc"]:.6e}
CCN ctrl outn {caps["cc"]:.6e}

* DRIVES, AC ONLY
VXD xd 0 dc 0 ac {{acin}}
EXP xp 0 xd 0 0.5
EXN xn 0 xd 0 -0.5
CXP xp vgp 1
CXN xn vgn 1
VYD yd 0 dc 0 ac {{acout}}
EYP yp 0 yd 0 0.5
EYN yn 0 yd 0 -0.5
CYP yp outp {{cforce}}
CYN yn outn {{cforce}}
CLP outp 0 {SAR_LOAD}
CLN outn 0 {SAR_LOAD}

.control
set num_threads=1
op
let ota_ma = -1000*i(vddo)
echo "ota ota_ma $&ota_ma"
dc VT {DC_SWEEP}
wrdata transfer.txt v(outp) v(outn) v(vgpo) v(vgno)
ac {AC_SWEEP}
wrdata y_in.txt i(vmgp) i(vmgn) i(vmop) i(vmon)
alterparam acin = 0
alterparam acout = 1
reset
ac {AC_SWEEP}
wrdata y_out.txt i(vmgp) i(vmgn) i(vmop) i(vmon)
alterparam acout = 0
alterparam acdd = 1
reset
ac {AC_SWEEP}
wrdata y_supply.txt i(vmgp) i(vmgn) i(vmop) i(vmon)
* outputs free for the noise run
alterparam acdd = 0
alterparam acin = 1
alterparam cforce = 1e-18
reset
noise v(outp, outn) vxd {NOISE_SWEEP}
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def port_currents(path):
    data = columns(path, 12)
    freq = data[:, 0]
    gate_p, gate_n, out_p, out_n = (data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(4))
    return freq, gate_p - gate_n, out_p - out_n


def pairs(values):
    return [[float(v.real), float(v.imag)] for v in values]


def ota_parameters(run_dir, header, netlist, cells, caps):
    output = run_ngspice(run_dir, "ota.sp", ota_deck(header, netlist, cells, caps))
    ota = echoed(output, "ota")
    if "ota_ma" not in ota:
        raise BenchError("ota.sp: no OTA supply current")

    sweep = columns(run_dir / "transfer.txt", 8)
    vod = sweep[:, 1] - sweep[:, 3]
    vid = sweep[:, 5] - sweep[:, 7]

    freq, y11, y21 = port_currents(run_dir / "y_in.txt")
    freq_out, y12, y22 = port_currents(run_dir / "y_out.txt")
    freq_supply, supply_in, supply_out = port_currents(run_dir / "y_supply.txt")
    for other in (freq_out, freq_supply):
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9):
            raise BenchError("ota.sp: the AC runs differ in frequency")

    # ngspice steps .noise and .ac to slightly different frequencies
    noise = columns(run_dir / "noise.txt", 2)
    if noise[0, 0] > freq[0] * 1.001 or noise[-1, 0] < freq[-1] * 0.99:
        raise BenchError("ota.sp: the noise run does not cover the AC range")
    density = np.exp(np.interp(np.log(freq), np.log(noise[:, 0]), np.log(noise[:, 1] ** 2)))

    return {
        # the OTA's whole supply current is its tail and the two PMOS stacks, 2 I0
        "i0": ota["ota_ma"] / 2000,
        "freq": freq.tolist(),
        "y11": pairs(y11), "y12": pairs(y12), "y21": pairs(y21), "y22": pairs(y22),
        "supply_in": pairs(supply_in), "supply_out": pairs(supply_out),
        "noise_in": density.tolist(),
        "transfer_vod": vod.tolist(), "transfer_vid": vid.tolist(),
    }


# STAGE GAIN ON TRANSISTORS
# The gain bench's own deck, run here with this corner's header and cells, because benches
# share no results.

def transistor_gain_error(run_dir, header, netlist):
    deck = (ROOT / "benches" / "gain.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = deck.partition("\n")
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
    output = run_ngspice(run_dir, "gain.sp", text)
    found = re.findall(r"^err_pct = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("gain.sp: no single err_pct line")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"gain.sp: err_pct is {found[0]}")
    return value


# FIGURES

def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = subcircuits(netlist)

    caps = network(network_capacitances(run_dir, header, cells))
    data = {"temp_c": float(os.environ["SIGNOFF_TEMP"]), "cap_mismatch": 0.0,
            "cs": caps["cs"], "cf": caps["cf"], "cp": caps["cp"], "cout": caps["cout"]}
    data.update(ota_parameters(run_dir, header, netlist, cells, caps))
    (run_dir / "parameters.json").write_text(json.dumps(data))
    p = model.load_parameters(run_dir / "parameters.json")

    t_amplify = AMPLIFY_NS * 1e-9
    gain_err = model.gain_error_pct(p, t_amplify)
    tran_err = transistor_gain_error(run_dir, header, netlist)
    fc, pm = model.crossover(p)
    swing = np.linspace(-1.0, 1.0, 81)

    figures = {
        "gain_err_pct": gain_err,
        "tran_gain_err_pct": tran_err,
        "agree_pct": abs(gain_err - tran_err),
        "thd_dbc": model.thd_dbc(p, t_amplify),
        "a0_db": float(model.open_loop_gain_db(p, 0.0)),
        "a0_min_db": float(np.min(model.open_loop_gain_db(p, swing))),
        "beta": model.feedback_factor(p),
        "cin_ff": 1e15 * model.input_capacitance(p),
        "fc_mhz": fc / 1e6,
        "pm_deg": pm,
        "slew_v_us": model.slew_rate(p) / 1e6,
        "slew_ns": 1e9 * model.slew_time(p, SETTLE_STEP),
        "settle_err_mv": 1e3 * model.settling_error(p, SETTLE_STEP, SETTLE_NS * 1e-9),
        "noise_ktc_uv": 1e6 * math.sqrt(model.sampled_noise_variance(p)),
        "noise_ota_uv": 1e6 * math.sqrt(model.amplifier_noise_variance(p)),
        "noise_out_uv": 1e6 * model.output_noise_rms(p),
        "noise_in_uv": 1e6 * model.output_noise_rms(p) / model.IDEAL_GAIN,
        "psrr_nominal_db": model.psrr_db(p),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
    print("noise figures are estimates from ngspice .noise, which has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ParameterError, ArithmeticError, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
