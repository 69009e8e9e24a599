import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bagstack.stress import KIT_PREFIX, NetlistError, logical_lines, tokens_of

ROOT = Path(__file__).resolve().parents[1]
TOP = "bagstack"
FILES = ("bagstack", "ota", "ota_core", "ota_stack", "cmfb", "bias", "gainnet", "swdrv", "tmux")

# Wells, spacing, guard rings and the wiring between devices, taken as half again the summed
# device area. MIM plates are counted the same way, although they could sit over other devices.
ROUTING = 1.5

KINDS = ("mim", "gate", "diffusion", "resistor")


class AreaError(Exception):
    pass


@dataclass
class Area:
    mim: float = 0.0
    gate: float = 0.0
    diffusion: float = 0.0
    resistor: float = 0.0

    def add(self, other, times=1):
        for kind in KINDS:
            setattr(self, kind, getattr(self, kind) + times * getattr(other, kind))

    @property
    def devices(self):
        return sum(getattr(self, kind) for kind in KINDS)


# NETLIST

def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for text, number in logical_lines(path):
            tokens = [token.lower() for token in tokens_of(text)]
            origin = f"{path}:{number}"
            if tokens[0] == ".subckt":
                if len(tokens) < 2:
                    raise AreaError(f"{origin}: .subckt without a name")
                current = tokens[1]
                if current in subckts:
                    raise AreaError(f"{origin}: subcircuit {current} is defined twice")
                subckts[current] = []
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and not tokens[0].startswith("."):
                subckts[current].append((tokens, origin))
    return subckts


def _parameters(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            found[key] = value
    return found


def _number(parameters, key, origin):
    if key not in parameters:
        raise AreaError(f"{origin}: no {key}=")
    try:
        return float(parameters[key])
    except ValueError:
        raise AreaError(f"{origin}: {key}={parameters[key]} is not a number") from None


def device_area(model, parameters, origin):
    """Area in um2 of one kit device, by kind."""
    area = Area()
    if model.startswith("cap_mim"):
        area.mim = _number(parameters, "w", origin) * _number(parameters, "l", origin)
    elif "fet" in model:
        area.gate = _number(parameters, "w", origin) * _number(parameters, "l", origin)
        area.diffusion = _number(parameters, "ad", origin) + _number(parameters, "as", origin)
    elif model.startswith("res_"):
        width = re.search(r"_(\d+)p(\d+)$", model)
        if "w" in parameters:
            w = _number(parameters, "w", origin)
        elif width:
            w = float(f"{width[1]}.{width[2]}")
        else:
            raise AreaError(f"{origin}: no w= and no width in the name {model}")
        area.resistor = w * _number(parameters, "l", origin)
    else:
        raise AreaError(f"{origin}: no area rule for {KIT_PREFIX}{model}")
    return area


# HIERARCHY

def leaf_areas(subckts, top):
    """Own device area of every subcircuit that holds kit devices, and its count under top."""
    if top not in subckts:
        raise AreaError(f"no subcircuit {top}")
    own, counts = {}, {}

    def walk(name, times, parents):
        if name in parents:
            raise AreaError(f"{name} instantiates itself")
        area = Area()
        for tokens, origin in subckts[name]:
            if tokens[0][0] == "c":
                continue  # estimated wire load, no device
            if tokens[0][0] != "x":
                raise AreaError(f"{origin}: {tokens[0]} is not a kit device or a subcircuit")
            positional = [token for token in tokens[1:] if "=" not in token]
            if not positional:
                raise AreaError(f"{origin}: cannot parse instance line")
            model = positional[-1]
            if model.startswith(KIT_PREFIX):
                area.add(device_area(model.removeprefix(KIT_PREFIX), _parameters(tokens), origin))
            elif model in subckts:
                walk(model, times, parents + (name,))
            else:
                raise AreaError(f"{origin}: {tokens[0]} uses unknown subcircuit {model}")
        if area.devices:
            own[name] = area
            counts[name] = counts.get(name, 0) + times

    walk(top, 1, ())
    return own, counts


def table(own, counts, routing=ROUTING):
    rows = []
    total = Area()
    for name in own:
        block = Area()
        block.add(own[name], counts[name])
        total.add(block)
        rows.append((name, counts[name], block))
    return rows, total, routing * total.devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="device area of each leaf cell and of the stage")
    parser.add_argument("netlists", nargs="*", type=Path,
                        default=[ROOT / "ip" / f"{name}.sp" for name in FILES])
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--routing", type=float, default=ROUTING)
    args = parser.parse_args(argv)
    try:
        rows, total, estimate = table(*leaf_areas(read_subckts(args.netlists), args.top), args.routing)
    except (AreaError, NetlistError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(f"{'block':<12}{'count':>6}{'MIM':>10}{'gate':>10}{'diffusion':>11}{'resistor':>10}"
          f"{'devices':>10}{'estimate':>10}")
    for name, count, block in rows:
        print(f"{name:<12}{count:>6}{block.mim:>10.0f}{block.gate:>10.0f}{block.diffusion:>11.0f}"
              f"{block.resistor:>10.0f}{block.devices:>10.0f}{args.routing * block.devices:>10.0f}")
    print(f"{'stage':<12}{'':>6}{total.mim:>10.0f}{total.gate:>10.0f}{total.diffusion:>11.0f}"
          f"{total.resistor:>10.0f}{total.devices:>10.0f}{estimate:>10.0f}")
    print(f"areas in um2; estimate = {args.routing:g} x device area; "
          f"stage estimate {estimate / 1e6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
