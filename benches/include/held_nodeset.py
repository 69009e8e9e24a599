"""Loop bench: the AC deck, started from the node voltages at the end of the held transient.

Usage: python3 held_nodeset.py RAW OUT   (RAW is the transient as an ascii raw file)
"""
import re
import sys
from pathlib import Path


def last_point(path):
    names, mode, point = [], None, []
    with open(path) as handle:
        for line in handle:
            if line.startswith("Variables:"):
                mode = "names"
            elif line.startswith("Values:"):
                mode = "values"
            elif mode == "names" and line.strip():
                names.append(line.split()[1])
            elif mode == "values" and line.strip():
                fields = line.split()
                point = [fields[1]] if len(fields) == 2 else point + [fields[0]]
    if not names or len(point) != len(names):
        sys.exit(f"{path}: no complete point in the raw file")
    return dict(zip(names, (float(value) for value in point)))


def own_deck(out):
    decks = [path for path in Path(".").glob("*.sp")
             if path.name != out and "held_nodeset.py" in path.read_text()]
    if len(decks) != 1:
        sys.exit(f"expected one deck that calls held_nodeset.py, found {len(decks)}")
    return decks[0].read_text()


def main(raw, out):
    nodes = [f"v({match[1]})={volts:.6g}" for name, volts in last_point(raw).items()
             if (match := re.fullmatch(r"v\((.+)\)", name, re.I)) and "#" not in match[1]]
    if not nodes:
        sys.exit(f"{raw}: no node voltages")

    netlist = re.split(r"(?im)^\.control\b", own_deck(out))[0]
    netlist, count = re.subn(r"(?im)^\.param acrun = 0$", ".param acrun = 1", netlist)
    if count != 1:
        sys.exit("the deck has no line '.param acrun = 0'")
    lines = [netlist.rstrip()]
    lines += [".nodeset " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6)]
    Path(out).write_text("\n".join(lines + [".end", ""]))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
