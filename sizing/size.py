import argparse
import csv
import math
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from spicelib import RawRead

from bagstack.stress import KIT_PREFIX, NetlistError, logical_lines, tokens_of
from sizing import sweep

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path(__file__).resolve().parent
TABLES = SIZING / "tables"
IP = ROOT / "ip"
CELLS = ("ota_core", "ota_stack", "cmfb", "bias", "gainnet", "swdrv", "tmux")
MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNER = "tt"
W_TOLERANCE = 0.02
SETTLE = 0.005  # current or conductance error at which an own-width iteration stops
PASSES = 8
NGSPICE = "ngspice"
JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps")

DEFAULTS = {"vds": 0.5, "vsb": 0.0}
KEYS = {"names", "model", "l", "reason", "id_ua", "gm_id", "ron_ohm", "vgs", "vds", "vsb", "w"}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    model: str
    w: float
    l: float
    basis: str
    vgs: float | None = None
    vds: float | None = None  # 0 for a switch, whose target is a conductance
    vsb: float | None = None
    target: float | None = None  # uA, or uS for a switch
    table_w: float | None = None


# TABLES

@dataclass
class Curve:
    vgs: np.ndarray
    id: np.ndarray   # uA/um
    gm: np.ndarray   # uS/um
    gds: np.ndarray  # uS/um


@lru_cache(maxsize=None)
def load_table(model, length, corner=CORNER, folder=TABLES):
    path = Path(folder) / f"{model}_l{length:g}_{corner}.csv"
    if not path.is_file():
        raise SizingError(f"no table {path.name} in {folder} (run python -m sizing.sweep)")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SizingError(f"{path}: empty table")

    def value(text):
        return float(text) if text else math.nan

    curves = {}
    for row in rows:
        key = (value(row["vds"]), value(row["vsb"]))
        curves.setdefault(key, []).append(
            (value(row["vgs"]), value(row["id_ua_um"]), value(row["gm_us_um"]),
             value(row["gds_us_um"])))
    table = {}
    for key, points in curves.items():
        points = np.array(sorted(points))
        table[key] = Curve(*points.T)
    return table


def _bracket(grid, value, label):
    grid = sorted(grid)
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise SizingError(f"{label} = {value:g} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")
    for low, high in zip(grid, grid[1:]):
        if value <= high + 1e-9:
            fraction = 0.0 if abs(value - low) < 1e-9 else (value - low) / (high - low)
            return [(low, 1 - fraction), (high, fraction)]
    return [(grid[-1], 1.0)]


def _blend(table, vds, vsb, function):
    # Bilinear in VDS and VSB between the swept curves
    vds_grid = {key[0] for key in table if key[0] > 0}
    vsb_grid = {key[1] for key in table}
    total = 0.0
    for drain, drain_weight in _bracket(vds_grid, vds, "vds"):
        for bulk, bulk_weight in _bracket(vsb_grid, vsb, "vsb"):
            weight = drain_weight * bulk_weight
            if weight > 1e-12:
                total += weight * function(table[(drain, bulk)])
    return total


# INTERPOLATION
# ln(id) is a cubic Hermite in VGS whose slope at each table point is gm/ID there

def _conducting(curve):
    # Points from the last non-conducting one up, where ln(id) is defined
    valid = (curve.id > 0) & (curve.gm > 0)
    start = 0 if valid.all() else len(valid) - int(np.argmin(valid[::-1]))
    if len(valid) - start < 2:
        raise SizingError("too few conducting points in the table")
    return start


def _hermite(curve, vgs):
    start = _conducting(curve)
    x, y, slope = curve.vgs[start:], np.log(curve.id[start:]), (curve.gm / curve.id)[start:]
    index = np.clip(np.searchsorted(x, vgs) - 1, 0, len(x) - 2)
    step = x[index + 1] - x[index]
    t = (vgs - x[index]) / step
    y0, y1, m0, m1 = y[index], y[index + 1], slope[index] * step, slope[index + 1] * step
    log_id = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * m0
              + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * m1)
    gm_id = ((6 * t**2 - 6 * t) * y0 + (3 * t**2 - 4 * t + 1) * m0
             + (-6 * t**2 + 6 * t) * y1 + (3 * t**2 - 2 * t) * m1) / step
    return np.exp(log_id), gm_id


def vgs_at_gm_id(curve, target):
    fine = np.arange(curve.vgs[_conducting(curve)], curve.vgs[-1] + 1e-9, 0.001)
    _, gm_id = _hermite(curve, fine)
    peak = int(np.argmax(gm_id))
    branch, ratio = fine[peak:], gm_id[peak:]
    if target > ratio[0]:
        raise SizingError(f"gm/ID {target:g} /V is above the table's peak of {ratio[0]:.1f} /V")
    if target < ratio[-1]:
        raise SizingError(f"gm/ID {target:g} /V is below the table's {ratio[-1]:.2f} /V "
                          f"at VGS {branch[-1]:.2f} V")
    crossing = int(np.argmax(ratio <= target))
    if crossing == 0:
        return float(branch[0])
    before, after = ratio[crossing - 1], ratio[crossing]
    fraction = (before - target) / (before - after)
    return float(branch[crossing - 1] + fraction * (branch[crossing] - branch[crossing - 1]))


def id_per_um(curve, gm_id):
    current, _ = _hermite(curve, np.array([vgs_at_gm_id(curve, gm_id)]))
    return float(current[0])


def gds_per_um(curve, vgs):
    if not curve.vgs[0] <= vgs <= curve.vgs[-1]:
        raise SizingError(f"vgs = {vgs:g} V is outside the table")
    return float(np.interp(vgs, curve.vgs, curve.gds))


# DEVICES

def size_device(device, corner=CORNER, tables=TABLES):
    unknown = set(device) - KEYS
    if unknown:
        raise SizingError(f"unknown key(s) {', '.join(sorted(unknown))}")
    for key in ("names", "model", "l", "reason"):
        if key not in device:
            raise SizingError(f"missing key {key}")
    model, length = device["model"], float(device["l"])
    if model not in MODELS:
        raise SizingError(f"model {model} is not one of {', '.join(MODELS)}")
    vds = float(device.get("vds", DEFAULTS["vds"]))
    vsb = float(device.get("vsb", DEFAULTS["vsb"]))

    if "w" in device:
        if {"id_ua", "gm_id", "ron_ohm"} & set(device):
            raise SizingError("a fixed w takes no id_ua, gm_id or ron_ohm")
        return Size(model, round(float(device["w"]), 2), length, "fixed")

    table = load_table(model, length, corner, tables)
    if "ron_ohm" in device:
        if "vgs" not in device or {"id_ua", "gm_id"} & set(device):
            raise SizingError("a switch takes ron_ohm and vgs only")
        vgs = float(device["vgs"])
        conductance = sum(weight * gds_per_um(table[(0.0, bulk)], vgs)
                          for bulk, weight in _bracket({key[1] for key in table}, vsb, "vsb"))
        width = 1e6 / (float(device["ron_ohm"]) * conductance)
        return Size(model, round(width, 2), length, f"Ron {device['ron_ohm']:g} ohm", vgs,
                    0.0, vsb, 1e6 / float(device["ron_ohm"]), round(width, 2))

    if "id_ua" not in device or "gm_id" not in device:
        raise SizingError("give id_ua and gm_id, ron_ohm and vgs, or w")
    target = float(device["gm_id"])
    log_current = _blend(table, vds, vsb, lambda curve: math.log(id_per_um(curve, target)))
    vgs = _blend(table, vds, vsb, lambda curve: vgs_at_gm_id(curve, target))
    width = float(device["id_ua"]) / math.exp(log_current)
    return Size(model, round(width, 2), length,
                f"gm/ID {target:g} at {device['id_ua']:g} uA", vgs,
                vds, vsb, float(device["id_ua"]), round(width, 2))


# OWN WIDTH
# The kit bins its models in W, so a device far from 10 um misses the tables' density. Each
# width is scaled by target over simulated, at the table's VGS, VDS and VSB, until they agree.

_own = {}  # (corner, size from the tables) -> size at its own width


def _deck(sizes, widths, process, temperature):
    lines = [f"* sizes at their own width, {process} at {temperature} C",
             f".lib {sweep.pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temperature}",
             ".options num_threads=1"]
    for index, (size, width) in enumerate(zip(sizes, widths), 1):
        sign = -1 if size.model.startswith("pfet") else 1
        area, perimeter = sweep._ad(width)
        lines += [f"Vg{index} g{index} 0 {sign * size.vgs:.6g}",
                  f"Vb{index} b{index} 0 {-sign * size.vsb:.6g}"]
        # A switch is measured at +-DELTA about VDS = 0, as the table's VDS = 0 rows were
        drains = (sweep.DELTA, -sweep.DELTA) if size.vds == 0 else (size.vds,)
        for branch, drain in enumerate(drains):
            node = f"d{index}_{branch}"
            lines += [f"XM{index}_{branch} {node} g{index} 0 b{index} {KIT_PREFIX}{size.model} "
                      f"w={width:.4f} l={size.l:g} ad={area:.5g} as={area:.5g} "
                      f"pd={perimeter:.5g} ps={perimeter:.5g}",
                      f"Vd{index}_{branch} {node} 0 {sign * drain:.6g}"]
    lines += [".control", "op", "write own.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tail(text, count=15):
    return "\n".join(text.rstrip().splitlines()[-count:])


def _measured(plot, index, size):
    sign = -1 if size.model.startswith("pfet") else 1

    def current(branch):
        return -sign * float(sweep._wave(plot, f"i(vd{index}_{branch})")[0]) * 1e6

    if size.vds == 0:
        return (current(0) - current(1)) / (2 * sweep.DELTA)
    return current(0)


def _simulate(sizes, widths, corner):
    """Drain current in uA, or channel conductance in uS for a switch, of each size at its width."""
    if shutil.which(NGSPICE) is None:
        raise SizingError(f"{NGSPICE} is not on PATH, and every sized width needs it")
    try:
        process, temperature = sweep.corners()[corner]
        deck = _deck(sizes, widths, process, temperature)
    except (KeyError, RuntimeError) as error:
        raise SizingError(f"no own-width deck at corner {corner}: {error}") from error

    # One deck takes every pending device, because the kit's .lib costs seconds a start
    with tempfile.TemporaryDirectory(prefix="own_width_") as folder:
        work = Path(folder)
        (work / "own.sp").write_text(deck)
        result = subprocess.run([NGSPICE, "-b", "own.sp"], cwd=work, capture_output=True,
                                text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0 or not (work / "own.raw").is_file():
            raise SizingError(f"ngspice failed on the own-width deck "
                              f"(exit {result.returncode}):\n{_tail(log)}")
        try:
            plot = RawRead(work / "own.raw", traces_to_read="*", dialect="ngspice",
                           verbose=False).plots[0]
            values = [_measured(plot, index, size) for index, size in enumerate(sizes, 1)]
        except (RuntimeError, IndexError, ValueError) as error:
            raise SizingError(f"unreadable own-width results: {error}\n{_tail(log)}") from error

    for size, width, value in zip(sizes, widths, values):
        if not math.isfinite(value) or value <= 0:
            quantity = "conductance" if size.vds == 0 else "current"
            raise SizingError(f"{size.model} w={width:.2f} l={size.l:g} at VGS {size.vgs:.3f} V "
                              f"gives {value:g}, not a positive {quantity}\n{_tail(log)}")
    return values


def at_own_width(sizes, corner=CORNER):
    pending = sorted({size for size in sizes if size.target is not None
                      and (corner, size) not in _own}, key=repr)
    widths = [size.w for size in pending]
    history = [[] for _ in pending]
    active = list(range(len(pending)))
    for _ in range(PASSES):
        if not active:
            break
        measured = _simulate([pending[i] for i in active], [widths[i] for i in active], corner)
        still = []
        for i, value in zip(active, measured):
            history[i].append(f"{widths[i]:.2f} um {value / pending[i].target - 1:+.1%}")
            # The step into SETTLE is taken as well, which leaves a width well inside it
            widths[i] *= pending[i].target / value
            if abs(value / pending[i].target - 1) > SETTLE:
                still.append(i)
        active = still
    if active:
        stuck = "; ".join(f"{pending[i].model} l={pending[i].l:g} {pending[i].basis}: "
                          f"{', '.join(history[i])}" for i in active)
        raise SizingError(f"no width within {SETTLE:.1%} of its target after {PASSES} passes "
                          f"(a bin edge?): {stuck}")

    for size, width in zip(pending, widths):
        _own[(corner, size)] = replace(size, w=round(width, 2))
    return [_own.get((corner, size), size) for size in sizes]


def read_cell(cell, folder=SIZING):
    path = Path(folder) / f"{cell}.toml"
    if not path.is_file():
        raise SizingError(f"{cell} has no sizing file {path}")
    try:
        devices = tomllib.loads(path.read_text()).get("device", [])
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from error
    if not devices:
        raise SizingError(f"{path}: no [[device]] entries")
    return path, devices


def table_sizes(cell, folder=SIZING, tables=TABLES, corner=CORNER):
    path, devices = read_cell(cell, folder)
    sizes = {}
    for number, device in enumerate(devices, 1):
        try:
            size = size_device(device, corner, tables)
        except SizingError as error:
            raise SizingError(f"{path}: device {number} {device.get('names', '')}: {error}") from error
        for name in device["names"]:
            if name.lower() in sizes:
                raise SizingError(f"{path}: {name} is listed twice")
            sizes[name.lower()] = size
    return sizes


def expected_sizes(cell, folder=SIZING, tables=TABLES, corner=CORNER, own_width=True):
    sizes = table_sizes(cell, folder, tables, corner)
    if not own_width:
        return sizes

    # Every other cell of the folder joins the first deck, so a run starts ngspice once a pass
    batch = list(sizes.values())
    for other in CELLS:
        if other != cell and (Path(folder) / f"{other}.toml").is_file():
            batch += table_sizes(other, folder, tables, corner).values()
    at_own_width(batch, corner)
    return {name: _own.get((corner, size), size) for name, size in sizes.items()}


# NETLISTS

def netlist_mos(path, cell):
    """MOS instances on the top level of subcircuit cell: name -> (model, parameters)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist {path}")
    devices, inside, depth, seen = {}, False, 0, False
    try:
        cards = logical_lines(path)
    except NetlistError as error:
        raise SizingError(str(error)) from error
    for text, number in cards:
        tokens = [token.lower() for token in tokens_of(text)]
        head = tokens[0]
        if head == ".subckt":
            if inside:
                depth += 1
            elif len(tokens) > 1 and tokens[1] == cell.lower():
                inside = seen = True
            continue
        if head == ".ends":
            if depth:
                depth -= 1
            elif inside:
                inside = False
            continue
        if not inside or depth or not head.startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1] if len(positional) > 1 else ""
        if not (model.startswith(KIT_PREFIX) and ("nfet" in model or "pfet" in model)):
            continue
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        devices[head] = (model.removeprefix(KIT_PREFIX), parameters, f"{path}:{number}")
    if not seen:
        raise SizingError(f"{path} has no .subckt {cell}")
    return devices


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def mismatches(cell, netlist=None, folder=SIZING, tables=TABLES, own_width=True):
    netlist = Path(netlist) if netlist else IP / f"{cell}.sp"
    found = netlist_mos(netlist, cell)
    if not (Path(folder) / f"{cell}.toml").is_file():
        return [] if not found else [f"{cell}: {len(found)} MOS in {netlist.name} "
                                     f"but no sizing/{cell}.toml"]
    expected = expected_sizes(cell, folder, tables, own_width=own_width)
    problems = []
    for name in sorted(set(expected) - set(found)):
        problems.append(f"{cell}: {name} is in the toml but not in {netlist.name}")
    for name in sorted(set(found) - set(expected)):
        problems.append(f"{cell}: {name} ({found[name][2]}) is not in the toml")
    for name in sorted(set(found) & set(expected)):
        model, parameters, origin = found[name]
        size = expected[name]
        if model != size.model:
            problems.append(f"{origin}: {name} is {model}, the toml says {size.model}")
        length, width = _number(parameters.get("l", "")), _number(parameters.get("w", ""))
        if length is None or abs(length - size.l) > 1e-6:
            problems.append(f"{origin}: {name} has l={parameters.get('l')}, the toml says {size.l:g}")
        if width is None:
            problems.append(f"{origin}: {name} has no numeric w")
        elif size.basis == "fixed":
            if abs(width - size.w) > 1e-6:
                problems.append(f"{origin}: {name} has w={width:g}, fixed at {size.w:g}")
        elif abs(width / size.w - 1) > W_TOLERANCE:
            problems.append(f"{origin}: {name} has w={width:g}, sizing gives {size.w:g} "
                            f"({size.basis})")
        missing = [key for key in JUNCTION_PARAMETERS if key not in parameters]
        if missing:
            problems.append(f"{origin}: {name} lacks {', '.join(missing)}")
        if "m" in parameters or "mult" in parameters:
            problems.append(f"{origin}: {name} carries m or mult, repeat the instance instead")
    return problems


# COMMAND LINE

def _print_sizes(cell, sizes):
    print(cell)
    print(f"  {'instance':<12} {'model':<14} {'W (um)':>8} {'table':>8} {'L (um)':>7} "
          f"{'VGS (V)':>8}  basis")
    for name, size in sizes.items():
        vgs = f"{size.vgs:.3f}" if size.vgs is not None else ""
        table = f"{size.table_w:.2f}" if size.table_w is not None else ""
        print(f"  {name:<12} {size.model:<14} {size.w:>8.2f} {table:>8} {size.l:>7.2f} {vgs:>8}  "
              f"{size.basis}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.size",
                                     description="Device widths from the gm/ID tables at tt, "
                                                 "each set at its own width in ngspice.")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a toml, "
                                                 "or every cell with --check)")
    parser.add_argument("--check", action="store_true",
                        help="compare each ip/CELL.sp with its sizing and fail on a mismatch")
    args = parser.parse_args(argv)

    with_toml = [cell for cell in CELLS if (SIZING / f"{cell}.toml").is_file()]
    cells = args.cells or (list(CELLS) if args.check else with_toml)
    if not cells:
        print("no sizing/CELL.toml yet")
        return 0
    failed = False
    for cell in cells:
        try:
            if (SIZING / f"{cell}.toml").is_file() or not args.check:
                _print_sizes(cell, expected_sizes(cell))
            problems = mismatches(cell) if args.check else []
        except SizingError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"  mismatch: {problem}" if args.check else problem, file=sys.stderr)
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
