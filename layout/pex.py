"""Turn Magic's flat extraction of a drawn cell into the netlist that the benches simulate.

The subcircuit takes the cell's own name and the schematic's port order. Magic merges
parallel fingers into one instance with M=N; such an instance also gets mult=N, which
the kit's models use to scale the mismatch of a device made of N fingers.

Magic lists the same devices and capacitors in a different order on each build,
and the order changes a simulation's rounding, so the elements are sorted by
their nodes and values and numbered afresh: one layout gives one netlist.
"""
import argparse
import re
import sys
from pathlib import Path


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"pex: no .subckt {cell} in {path}")


def numbered(elements):
    """Elements in a fixed order, each named by its kind letter and its place."""
    keyed = sorted((line.split(None, 1)[0][0].upper(), line.split(None, 1)[1]) for line in elements)
    return [f"{kind}{index} {rest}" for index, (kind, rest) in enumerate(keyed)]


def convert(text, cell, ports):
    out = [f"* {cell}, extracted by Magic (capacitance only), written by layout/pex.py"]
    elements = []
    found = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            found = True
            extracted = words[2:]
            if sorted(extracted) != sorted(ports):
                raise SystemExit(f"pex: extracted ports {' '.join(extracted)} differ from the "
                                 f"schematic's {' '.join(ports)}")
            out.append(f".subckt {cell} {' '.join(ports)}")
        elif words[0].lower() == ".ends":
            out.extend(numbered(elements))
            out.append(f".ends {cell}")
        elif words[0].startswith("*"):
            continue
        else:
            match = re.search(r"\bM=(\d+)\b", line)
            if words[0][0] in "Xx" and "fet" in line and match:
                line += f" mult={match.group(1)}"
            elements.append(line)
    if not found:
        raise SystemExit("pex: the extraction holds no subcircuit")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", help="Magic's flat netlist of the cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="the cell's schematic, for its ports")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    text = Path(args.extraction).read_text()
    Path(args.out).write_text(convert(text, args.cell, schematic_ports(args.schematic, args.cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
