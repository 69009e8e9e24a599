"""Start state of a bench at every sign-off corner, written as corner-keyed node sets.

Usage: python3 benches/include/start_state.py BENCH OUT [KEEP]   (from the project root)

Runs BENCH once at each corner of the locked limits, at the corner's own supply and at every
supply that a locked or project row sets with `at`, and at the supply of each crossing of
benches/crossings/crossings.toml, and writes the node voltages of its initial transient
solution as .nodeset lines, for the nodes whose names match the regular expression KEEP (by
default the device under test and the nets that every stage bench shares). A deck that
includes OUT must set start_temp from $temp (alterparam and reset), because ngspice gives
.param no access to the temperature.
"""
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LIMITS = Path("signoff/bagstack.limits.toml")
CONFIG = Path("signoff/bagstack.toml")
CROSSINGS = Path("benches/crossings/crossings.toml")
# internal nodes of the extracted core are named differently from the schematic's
SKIP = re.compile(r"#|\.xcore\.")


def supplies(*configs):
    return {spec["at"]["vdd"] for config in configs for spec in config.get("spec", [])
            if "vdd" in spec.get("at", {})}


def states(limits=LIMITS, config=CONFIG, crossings=CROSSINGS):
    """Sign-off corners at their own supply and at every `at` supply of a locked or project
    row, then the crossings at their own supply."""
    limits, config, crossings = (tomllib.loads(Path(path).read_text())
                                 for path in (limits, config, crossings))
    rows = supplies(limits, config)
    found = {}

    def add(corner, vdd, temp, vddl):
        # The choice in the deck goes by temperature and supplies alone, so a crossing that
        # differs from a corner only in its passives takes that corner's state.
        key = (temp, vddl, vdd)
        if key not in found:
            found[key] = {"corner": corner, "vdd": vdd, "temp": temp, "vddl": vddl,
                          "tag": f"{corner}_{vdd:g}".replace(".", "v")}

    corners = limits["corner"]
    for corner in corners:
        for vdd in sorted({corner["vdd"], *rows}):
            add(corner["name"], vdd, corner["temp"], corner["params"]["vddl"])
    for crossing in crossings.get("corner", []):
        twins = [corner for corner in corners if corner["process"] == crossing["process"]
                 and corner["temp"] == crossing["temp"]
                 and corner["params"]["vddl"] == crossing["params"]["vddl"]]
        if not twins:
            sys.exit(f"crossing {crossing['name']}: no sign-off corner with its process, "
                     "temperature and logic supply to run it at")
        add(twins[0]["name"], crossing["vdd"], crossing["temp"], crossing["params"]["vddl"])
    return list(found.values())


def solution(log):
    text = log.read_text(errors="replace")
    if "Initial Transient Solution" not in text:
        sys.exit(f"{log}: no initial transient solution")
    nodes = {}
    for line in text.split("Initial Transient Solution", 1)[1].splitlines()[4:]:
        fields = line.split()
        if len(fields) != 2 or fields[0].startswith("-"):
            if nodes:
                break
            continue
        nodes[fields[0]] = float(fields[1])
    return nodes, "Transient op started" in text


def run(bench, state, out):
    folder = out / f"{bench}-{state['tag']}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", state["corner"], "--samples", "0",
               "-j", "1", "--at", f"vdd={state['vdd']:g}", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        sys.exit(f"{bench} at {state['tag']}: expected one run log, found {len(logs)} "
                 f"(signoff exit {result.returncode})")
    return solution(logs[0])


def split(values, name):
    """Nested choice on one parameter between sorted values, at their midpoints."""
    values = sorted(values)
    return [(f"{name} < {(low + high) / 2:g}", low) for low, high in zip(values, values[1:])]


def key_expression(table):
    """Index of the state nearest in temperature, then logic supply, then VDDA."""
    def choose(level, rows):
        if level == 3:
            return str(table.index(rows[0]))
        field, param = [("temp", "start_temp"), ("vddl", "vddl"), ("vdd", "vdd")][level]
        values = sorted({row[field] for row in rows})
        if len(values) == 1:
            return choose(level + 1, rows)
        expression = choose(level + 1, [row for row in rows if row[field] == values[-1]])
        for condition, value in reversed(split(values, param)):
            expression = (f"({condition} ? {choose(level + 1, [r for r in rows if r[field] == value])}"
                          f" : {expression})")
        return expression
    return choose(0, table)


def main(bench, out_path, keep=r"^xdut\.|^(outp|outn|atb0|atb1)$"):
    table = states()
    work = Path("build/start")
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        results = list(pool.map(lambda state: run(bench, state, work), table))

    nodes = sorted(set.intersection(*(set(result[0]) for result in results)))
    nodes = [node for node in nodes if re.search(keep, node) and not SKIP.search(node)]
    lines = [f"* Generated by benches/include/start_state.py {' '.join(sys.argv[1:])}; do not edit.",
             "* Node voltages of the initial transient solution of the "
             f"{bench} bench at each state below.",
             "* state  corner  VDDA  temp  VDDL  fallback"]
    for index, (state, (_, fallback)) in enumerate(zip(table, results)):
        lines.append(f"* {index}  {state['corner']}  {state['vdd']:g}  {state['temp']:g}  "
                     f"{state['vddl']:g}  {'yes' if fallback else 'no'}")
    lines += [".param start_temp = 27", f".param start_state = {{{key_expression(table)}}}"]
    for node in nodes:
        choice = f"{results[-1][0][node]:.4f}"
        for index in reversed(range(len(table) - 1)):
            choice = f"start_state == {index} ? {results[index][0][node]:.4f} : {choice}"
        lines.append(f".nodeset v({node})={{{choice}}}")
    Path(out_path).write_text("\n".join(lines) + "\n")
    for state, (_, fallback) in zip(table, results):
        print(f"{bench} {state['tag']}: {'transient fallback' if fallback else 'plain operating point'}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(*sys.argv[1:])
