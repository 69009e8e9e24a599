import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

KIT_PREFIX = "sky130_fd_pr__"
DNW_DIODE = "model__parasitic__diode_pw2dn"
FORWARD_LIMIT = 0.1
GROUND = "0"
QUANTITIES = ("vgs", "vgd", "vds", "vgb")
LABELS = {"vgs": "|VGS|", "vgd": "|VGD|", "vds": "|VDS|", "vgb": "|VGB|"}


class StressError(Exception):
    pass


class NetlistError(StressError):
    pass


class RawFileError(StressError):
    pass


class MissingNodeError(StressError):
    pass


# NETLIST

@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    polarity: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Diode:
    name: str
    model: str
    anode: str
    cathode: str


@dataclass
class Netlist:
    mos: list = field(default_factory=list)
    diodes: list = field(default_factory=list)


@dataclass
class _Card:
    tokens: list
    origin: str


@dataclass
class _Subckt:
    name: str
    ports: list
    cards: list
    origin: str


def _strip_comment(line, keep_dollar):
    line = line.split(";", 1)[0]
    # ngspice takes a blank-led $ as a comment, but expands $VAR in paths
    if keep_dollar:
        line = re.split(r"\s\$(?=\s|$)", line, maxsplit=1)[0]
    else:
        line = re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]
    return line.strip()


def _join_blanks(match):
    return re.sub(r"\s+", "", match.group())


def tokens_of(text):
    text = re.sub(r"\s*=\s*", "=", text)
    text = re.sub(r"\{[^}]*\}|'[^']*'", _join_blanks, text)
    return text.split()


def _positional(tokens):
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[:index]
    return tokens


def _is_model_file(path):
    return "libs.tech" in path.parts


def _expand_variables(text, origin):
    def value(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise NetlistError(f"{origin}: ${name} is not set in the environment")
        return os.environ[name]
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", value, text)


def logical_lines(path, title=False):
    """Return (text, line number) for every card of a file, comments removed, continuations joined."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from error

    # The first line of a deck is its title, unless it is already a dot card
    start = 1 if title and lines and not lines[0].lstrip().startswith(".") else 0
    cards = []
    for number, line in enumerate(lines[start:], start + 1):
        if line.lstrip().startswith("*"):
            continue
        keep_dollar = re.match(r"\s*\.(include|inc|lib)\b", line, re.IGNORECASE) is not None
        text = _strip_comment(line, keep_dollar)
        if not text:
            continue
        if text.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            cards[-1][0] += " " + text[1:]
            continue
        cards.append([text, number])
    return [tuple(card) for card in cards]


class _Reader:
    def __init__(self):
        self.subckts = {}
        self.top = []
        self.globals = set()
        self.open = []
        self.chain = []

    # READING

    def read(self, path, top=False):
        cards = logical_lines(path, title=top)
        self.chain.append(path)
        skip_until = None
        for text, number in cards:
            origin = f"{path}:{number}"
            tokens = tokens_of(text)
            head = tokens[0].lower()
            if skip_until:
                if head == skip_until:
                    skip_until = None
                continue
            if not head.startswith("."):
                card = _Card([token.lower() for token in tokens], origin)
                (self.open[-1].cards if self.open else self.top).append(card)
            elif head == ".end":
                break
            elif head == ".control":
                skip_until = ".endc"
            elif head == ".lib":
                # .lib FILE SECTION loads models, .lib SECTION opens a section of this file
                if len(tokens) == 2:
                    skip_until = ".endl"
            elif head in (".include", ".inc"):
                self._include(tokens, path, origin)
            elif head == ".subckt":
                self._open_subckt(tokens, origin)
            elif head == ".ends":
                if not self.open:
                    raise NetlistError(f"{origin}: .ends without .subckt")
                self._close_subckt(self.open.pop())
            elif head == ".global":
                self.globals.update(token.lower() for token in tokens[1:])
        self.chain.pop()

        if top and self.open:
            raise NetlistError(f"{self.open[-1].origin}: .subckt {self.open[-1].name} has no .ends")

    def _include(self, tokens, path, origin):
        if len(tokens) < 2:
            raise NetlistError(f"{origin}: .include without a file")
        name = _expand_variables(" ".join(tokens[1:]).strip("\"'"), origin)
        target = Path(name)
        if not target.is_absolute():
            places = [path.parent, Path.cwd()]
            if "ROOT" in os.environ:
                places.append(Path(os.environ["ROOT"]))
            found = [place / target for place in places if (place / target).is_file()]
            if not found:
                searched = ", ".join(str(place) for place in places)
                raise NetlistError(f"{origin}: cannot find include file {name} (searched {searched})")
            target = found[0]
        elif not target.is_file():
            raise NetlistError(f"{origin}: cannot find include file {name}")
        target = target.resolve()

        if _is_model_file(target):
            return
        if target in self.chain:
            raise NetlistError(f"{origin}: {target} includes itself")
        self.read(target)

    def _open_subckt(self, tokens, origin):
        if len(tokens) < 2:
            raise NetlistError(f"{origin}: .subckt without a name")
        ports = []
        for token in tokens[2:]:
            if "=" in token or token.lower() == "params:":
                break
            ports.append(token.lower())
        self.open.append(_Subckt(tokens[1].lower(), ports, [], origin))

    def _close_subckt(self, subckt):
        known = self.subckts.get(subckt.name)
        if known and ([card.tokens for card in known.cards], known.ports) != (
                [card.tokens for card in subckt.cards], subckt.ports):
            raise NetlistError(f"{subckt.origin}: subcircuit {subckt.name} is defined again "
                               f"differently (first at {known.origin})")
        self.subckts.setdefault(subckt.name, subckt)

    # FLATTENING

    def flatten(self):
        netlist = Netlist()
        self._expand(self.top, "", {}, netlist, ())
        return netlist

    def _expand(self, cards, prefix, ports, netlist, parents):
        def node(name):
            if name in ("0", "gnd"):
                return GROUND
            if name in ports:
                return ports[name]
            if name in self.globals:
                return name
            return prefix + name

        for card in cards:
            tokens = card.tokens
            name = prefix + tokens[0]
            letter = tokens[0][0]
            positional = _positional(tokens[1:])

            if letter == "x":
                if len(positional) < 2:
                    raise NetlistError(f"{card.origin}: cannot parse instance line: {' '.join(tokens)}")
                *nodes, subckt = positional
                if subckt.startswith(KIT_PREFIX):
                    self._kit_device(name, subckt, [node(n) for n in nodes], card, netlist)
                    continue
                definition = self.subckts.get(subckt)
                if definition is None:
                    raise NetlistError(f"{card.origin}: {tokens[0]} uses unknown subcircuit {subckt}")
                if len(nodes) != len(definition.ports):
                    raise NetlistError(f"{card.origin}: {tokens[0]} has {len(nodes)} nodes, "
                                       f"{subckt} has {len(definition.ports)} ports")
                if subckt in parents:
                    raise NetlistError(f"{card.origin}: {subckt} instantiates itself")
                mapping = dict(zip(definition.ports, (node(n) for n in nodes)))
                self._expand(definition.cards, name + ".", mapping, netlist, parents + (subckt,))

            elif letter == "m":
                if len(positional) < 5:
                    raise NetlistError(f"{card.origin}: cannot parse MOS line (d g s b model): "
                                       f"{' '.join(tokens)}")
                drain, gate, source, body, model = positional[:5]
                polarity = _polarity(model)
                if polarity is None:
                    raise NetlistError(f"{card.origin}: cannot tell NMOS from PMOS by model {model}")
                netlist.mos.append(Mos(name, model.removeprefix(KIT_PREFIX), polarity,
                                       node(drain), node(gate), node(source), node(body)))

            elif letter == "d":
                if len(positional) < 3:
                    raise NetlistError(f"{card.origin}: cannot parse diode line: {' '.join(tokens)}")
                anode, cathode, model = positional[:3]
                if model.startswith(KIT_PREFIX):
                    netlist.diodes.append(Diode(name, model.removeprefix(KIT_PREFIX),
                                                node(anode), node(cathode)))

            elif not letter.isalpha() or len(tokens) < 3:
                raise NetlistError(f"{card.origin}: cannot parse device line: {' '.join(tokens)}")

    def _kit_device(self, name, subckt, nodes, card, netlist):
        model = subckt.removeprefix(KIT_PREFIX)
        polarity = _polarity(model)
        if polarity:
            if len(nodes) != 4:
                raise NetlistError(f"{card.origin}: {subckt} takes 4 nodes (d g s b), "
                                   f"found {len(nodes)}")
            netlist.mos.append(Mos(name, model, polarity, *nodes))
        elif "diode" in model:
            if len(nodes) != 2:
                raise NetlistError(f"{card.origin}: {subckt} takes 2 nodes (anode cathode), "
                                   f"found {len(nodes)}")
            netlist.diodes.append(Diode(name, model, *nodes))


def _polarity(model):
    if "pfet" in model or "pmos" in model:
        return "p"
    if "nfet" in model or "nmos" in model:
        return "n"
    return None


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    reader = _Reader()
    reader.read(path.resolve(), top=True)
    return reader.flatten()


# WAVEFORMS

class Waveforms:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RawFileError(f"{self.path}: no such raw file")
        # Traces are read on first use, because a whole-stage file holds every internal node
        try:
            header = RawRead(self.path, traces_to_read=None, dialect="ngspice", verbose=False)
            index = header.plots.index(self._pick_plot(header.plots))
            # Read node voltages only, in one pass: traces read one at a time from a file of
            # the whole stage took 12 GB
            wanted = [name for name in header.plots[index].get_trace_names()
                      if "#" not in name and not name.lower().startswith("i(")]
            raw = RawRead(self.path, traces_to_read=wanted, dialect="ngspice", verbose=False)
            self._plot = raw.plots[index]
            names = self._plot.get_trace_names()
            axis = self._plot.get_wave(0) if self._plot.has_axis else None
        # spicelib raises several exception types on a damaged file
        except Exception as error:
            raise RawFileError(f"{self.path}: unreadable raw file ({error})") from error

        if axis is None:
            self.axis_name = "point"
            self.axis = np.arange(self._plot.nPoints, dtype=float)
        else:
            self.axis_name = names[0].lower()
            self.axis = np.asarray(axis)
            if np.iscomplexobj(self.axis):
                raise RawFileError(f"{self.path}: complex data, a transient is needed")
            if not np.all(np.isfinite(self.axis)):
                raise RawFileError(f"{self.path}: non-finite values in {self.axis_name}")
            if self.axis_name == "time" and np.any(np.diff(self.axis) < 0):
                raise RawFileError(f"{self.path}: time runs backwards, the file is damaged")

        self._traces = {}
        for name in names[1:] if axis is not None else names:
            lower = name.lower()
            if lower.startswith("i(") or "#branch" in lower:
                continue
            match = re.fullmatch(r"v\((.*)\)", lower)
            self._traces[match.group(1) if match else lower] = name
        if not self._traces:
            raise RawFileError(f"{self.path}: no node voltages in the raw file")
        self._waves = {}

    @staticmethod
    def _pick_plot(plots):
        if not plots:
            raise RawFileError("no plots in the raw file")
        transient = [plot for plot in plots
                     if plot.has_axis and plot.get_trace_names()[0].lower() == "time"]
        return transient[-1] if transient else plots[0]

    def has(self, node):
        return node == GROUND or node in self._traces

    def voltage(self, node):
        if node == GROUND:
            return np.zeros_like(self.axis)
        if node in self._waves:
            return self._waves[node]
        if node not in self._traces:
            raise MissingNodeError(f"{self.path}: no vector v({node})")
        name = self._traces[node]
        try:
            wave = np.asarray(self._plot.get_wave(name))
        except Exception as error:
            raise RawFileError(f"{self.path}: unreadable trace {name} ({error})") from error
        if np.iscomplexobj(wave):
            raise RawFileError(f"{self.path}: {name} is complex, a transient is needed")
        if wave.shape != self.axis.shape:
            raise RawFileError(f"{self.path}: {name} has {wave.size} points, "
                               f"{self.axis_name} has {self.axis.size}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{self.path}: non-finite values in {name}")
        self._waves[node] = wave.astype(float)
        return self._waves[node]


# CHECK

@dataclass(frozen=True)
class Peak:
    value: float
    time: float


@dataclass
class DeviceStress:
    mos: Mos
    peaks: dict

    @property
    def worst(self):
        quantity = max(QUANTITIES, key=lambda name: self.peaks[name].value)
        return quantity, self.peaks[quantity]


@dataclass
class Junction:
    kind: str
    anode: str
    cathode: str
    devices: list
    forward: Peak


@dataclass
class Report:
    devices: list
    junctions: list
    unchecked_wells: list
    axis_name: str

    @property
    def worst(self):
        return max(self.devices, key=lambda device: device.worst[1].value)

    @property
    def worst_v(self):
        return self.worst.worst[1].value

    @property
    def forward(self):
        return [junction for junction in self.junctions if junction.forward.value > FORWARD_LIMIT]

    @property
    def fwd_wells(self):
        return len(self.forward)


def _peak(values, axis):
    index = int(np.argmax(values))
    return Peak(float(values[index]), float(axis[index]))


def check(netlist, waves, substrate="vssa", from_time=None, dnw=None):
    if not netlist.mos:
        raise StressError("no MOS device in the netlist")
    substrate = GROUND if substrate.lower() in ("0", "gnd") else substrate.lower()

    dnw = None if dnw is None else (GROUND if dnw.lower() in ("0", "gnd") else dnw.lower())
    needed = {substrate} | ({dnw} if dnw else set())
    for mos in netlist.mos:
        needed.update((mos.drain, mos.gate, mos.source, mos.body))
    for diode in netlist.diodes:
        needed.update((diode.anode, diode.cathode))
    missing = sorted(node for node in needed if not waves.has(node))
    if missing:
        more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
        raise MissingNodeError(f"{waves.path}: no vector for node(s) {', '.join(missing[:10])}{more}")

    select = np.ones_like(waves.axis, dtype=bool) if from_time is None else waves.axis >= from_time
    if not select.any():
        raise StressError(f"{waves.path}: no point at or after {waves.axis_name} {from_time:g}")
    axis = waves.axis[select]

    def voltage(node):
        return waves.voltage(node)[select]

    # TERMINAL VOLTAGES
    devices = []
    for mos in netlist.mos:
        drain, gate, source, body = (voltage(node) for node in
                                     (mos.drain, mos.gate, mos.source, mos.body))
        differences = {"vgs": gate - source, "vgd": gate - drain,
                       "vds": drain - source, "vgb": gate - body}
        devices.append(DeviceStress(mos, {quantity: _peak(np.abs(difference), axis)
                                          for quantity, difference in differences.items()}))

    # JUNCTIONS
    # A MOS diffusion is its own junction, a well or diode is one junction per node pair
    junctions = {}

    def add(key, kind, anode, cathode, device):
        if key in junctions:
            if device not in junctions[key].devices:
                junctions[key].devices.append(device)
            return
        junctions[key] = Junction(kind, anode, cathode, [device],
                                  _peak(voltage(anode) - voltage(cathode), axis))

    for mos in netlist.mos:
        for terminal, node in (("drain", mos.drain), ("source", mos.source)):
            anode, cathode = (mos.body, node) if mos.polarity == "n" else (node, mos.body)
            add(("device", mos.name, terminal), f"{terminal}/body", anode, cathode, mos.name)

    grounded = {substrate, GROUND}
    for mos in netlist.mos:
        if mos.polarity == "p" and mos.body != substrate:
            add(("pair", substrate, mos.body), "n-well/substrate", substrate, mos.body, mos.name)

    for diode in netlist.diodes:
        kind = "p-well/DNW" if diode.model == DNW_DIODE else diode.model
        add(("pair", diode.anode, diode.cathode), kind, diode.anode, diode.cathode, diode.name)

    dnw_wells = {diode.anode for diode in netlist.diodes if diode.model == DNW_DIODE}
    unchecked = sorted({mos.body for mos in netlist.mos
                        if mos.polarity == "n" and mos.body not in grounded} - dnw_wells)

    # A p-well drawn without its junction diode sits in the common deep n-well given by --dnw
    if dnw and unchecked:
        add(("pair", substrate, dnw), "DNW/substrate", substrate, dnw, "deep n-well")
        for well in unchecked:
            for name in [mos.name for mos in netlist.mos if mos.body == well]:
                add(("pair", well, dnw), "p-well/DNW", well, dnw, name)
        unchecked = []

    return Report(devices, list(junctions.values()), unchecked, waves.axis_name)


# REPORT

def _format_time(value, axis_name):
    if axis_name == "time":
        return f"{value * 1e9:.3f}"
    return f"{value:g}"


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = []
    for row in [header, *rows]:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return lines


def format_report(report, limit_v=1.8, every=False):
    lines = [f"worst_v = {report.worst_v:.4f}", f"fwd_wells = {report.fwd_wells}", ""]
    time_label = "time (ns)" if report.axis_name == "time" else report.axis_name

    ranked = sorted(report.devices, key=lambda device: device.worst[1].value, reverse=True)
    shown = ranked if every else ranked[:10]
    rows = []
    for device in shown:
        quantity, peak = device.worst
        flag = "over" if peak.value > limit_v else ""
        rows.append([device.mos.name, device.mos.model, LABELS[quantity], f"{peak.value:.4f}",
                     _format_time(peak.time, report.axis_name), flag])
    title = "Every device" if every else f"Worst {len(shown)} of {len(ranked)} devices"
    lines.append(f"{title}, limit {limit_v:g} V")
    lines.extend(_table(["device", "model", "quantity", "V", time_label, ""], rows))
    over = sum(device.worst[1].value > limit_v for device in report.devices)
    lines.append(f"{over} device(s) over {limit_v:g} V")
    lines.append("")

    if report.forward:
        lines.append(f"Junctions forward-biased by more than {FORWARD_LIMIT:g} V")
        rows = []
        for junction in sorted(report.forward, key=lambda item: item.forward.value, reverse=True):
            devices = junction.devices[0]
            if len(junction.devices) > 1:
                devices += f" (+{len(junction.devices) - 1})"
            rows.append([junction.kind, junction.anode, junction.cathode, devices,
                         f"{junction.forward.value:.4f}",
                         _format_time(junction.forward.time, report.axis_name)])
        lines.extend(_table(["junction", "anode", "cathode", "device", "V", time_label], rows))
    else:
        lines.append(f"No junction forward-biased by more than {FORWARD_LIMIT:g} V "
                     f"({len(report.junctions)} checked)")

    for well in report.unchecked_wells:
        lines.append(f"Unchecked p-well {well}: no {KIT_PREFIX}{DNW_DIODE} on it")
    return "\n".join(lines)


# COMMAND LINE

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?",
                         text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m bagstack.stress",
        description="Worst |VGS|, |VGD|, |VDS| and |VGB| of every MOS, and forward-biased "
                    "well junctions, from a deck and its ngspice raw file.")
    parser.add_argument("netlist", help="simulated deck or extracted netlist")
    parser.add_argument("raw", help="ngspice raw file with every node voltage (binary or ascii)")
    parser.add_argument("--substrate", default="vssa", help="substrate node at the top level")
    parser.add_argument("--dnw", default=None,
                        help="deep n-well node of every p-well that has no junction diode in the netlist")
    parser.add_argument("--from-time", type=spice_number, default=None,
                        help="ignore points before this time (s, SPICE suffixes allowed)")
    parser.add_argument("--limit-v", type=float, default=1.8, help="voltage limit to flag (V)")
    parser.add_argument("--all", action="store_true", help="list every device")
    args = parser.parse_args(argv)

    try:
        netlist = read_netlist(args.netlist)
        waves = Waveforms(args.raw)
        report = check(netlist, waves, args.substrate, args.from_time, args.dnw)
    except StressError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    print(format_report(report, args.limit_v, args.all))
    return 0


if __name__ == "__main__":
    sys.exit(main())
