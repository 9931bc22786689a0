"""Checks the circuit files under spice/ against the project's netlist rules."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ALLOWED = {"N", "R", "C", "X"}
WIRE = "0.15f*wire_scale*cfactor"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def split_comment(line):
    match = re.search(r"\s[$;]", line)
    if match:
        return line[:match.start()], line[match.end():].strip()
    return line, ""


def check(path):
    faults = []
    name = path.stem
    subckts = []
    ports = []
    nets = {}
    wired = set()
    for number, line in enumerate(logical_lines(path.read_text()), start=1):
        body, comment = split_comment(line)
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".include", ".inc", ".lib"):
            faults.append(f"line {number}: a block file includes nothing")
            continue
        if head == ".subckt":
            subckts.append(words[1])
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if head.startswith("."):
            if head != ".ends":
                faults.append(f"line {number}: '{words[0]}' has no place in a block file")
            continue
        kind = words[0][0].upper()
        if kind not in ALLOWED:
            faults.append(f"line {number}: element {words[0]} is not a kit device, R, C or instance")
            continue
        if kind == "N":
            terminals = words[1:5]
            settings = " ".join(words[5:])
            if words[5] not in ("nmos_lvt", "pmos_lvt"):
                faults.append(f"line {number}: {words[0]} uses {words[5]}, not nmos_lvt or pmos_lvt")
            if "nfin=" not in settings or "l=" not in settings:
                faults.append(f"line {number}: {words[0]} has no l or nfin")
            if not comment:
                faults.append(f"line {number}: {words[0]} carries no reason for its size")
        elif kind == "X":
            terminals = [word for word in words[1:-1] if "=" not in word]
            if any(re.match(r"m\s*=", word, re.I) for word in words[1:]):
                faults.append(f"line {number}: {words[0]} has m=; repeat the instance")
        else:
            terminals = words[1:3]
            value = " ".join(words[3:])
            factor = "rfactor" if kind == "R" else "cfactor"
            if factor not in value:
                faults.append(f"line {number}: {words[0]} does not scale with {factor}")
            if kind == "C" and WIRE in value.replace(" ", ""):
                wired.update(terminal for terminal in terminals if terminal != "vss")
                continue
        for terminal in terminals:
            nets.setdefault(terminal, number)
    if subckts != [name]:
        faults.append(f"defines {subckts or 'no subcircuit'}, not exactly one named {name}")
    for net, number in nets.items():
        if net in ports or net in ("0", "vss", "vdd"):
            continue
        if net not in wired:
            faults.append(f"net {net} (first on line {number}) carries no wire load")
    return faults


def main():
    paths = sorted((ROOT / "spice").glob("*.sp"))
    if not paths:
        print("no circuit files under spice/")
        return 1
    failed = 0
    for path in paths:
        for fault in check(path):
            print(f"{path.relative_to(ROOT)}: {fault}")
            failed += 1
    print(f"{len(paths)} circuit files read, {failed} faults")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
