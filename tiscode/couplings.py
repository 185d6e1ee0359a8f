"""Wiring capacitance of the plate, summing and output nets in the flat extraction of the drawn core.

A swap moves each X plate from one summing node to the other, and the two differ by the op-amp offset, so a plate
that couples more to one summing node than to the other turns that offset into charge at every swap. The record
gives each net's total wiring capacitance (every C line that touches it), each X plate's couplings to suma and sumb
with their difference, and the spread of each pair of twin couplings.

    python3 -m tiscode.couplings build/extracted/core.spice
    python3 -m tiscode.couplings build/extracted/core.spice --blocks build/extracted --loop-wiring

With --loop-wiring it prints the loop bench's core wiring instead: each net's capacitance in the flat extraction
less that inside the extractions of its blocks (the instances of spice/core.spice, read from --blocks), with the
couplings of 2 fF or more between these nets kept as capacitors and taken out of the nets' own values.
"""

import argparse
import pathlib
import re
import sys

from tiscode.merge_parallel import NetlistError, logical_lines

NETS = ("xa", "xb", "ya", "yb", "outp", "outn", "suma", "sumb")
PLATES = ("xa", "xb")
SUMMING = ("suma", "sumb")
TWINS = (
    (("xa", "ya"), ("xb", "yb")),
    (("xa", "yb"), ("xb", "ya")),
    (("xa", "suma"), ("xb", "sumb")),
    (("xa", "sumb"), ("xb", "suma")),
    (("ya", "outp"), ("yb", "outn")),
    (("ya", "outn"), ("yb", "outp")),
)
KEPT = 2e-15
SCHEMATIC = "spice/core.spice"
FEMTO = 1e15


class CouplingError(ValueError):
    """The extraction can't be read."""


def read_capacitors(text):
    """{frozenset of two nets: farads} over every C line, parallel lines added."""
    capacitors = {}
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise CouplingError(f"capacitor line with {len(words)} fields: {line}")
        _, first, second, value = words
        try:
            farads = float(value)
        except ValueError:
            raise CouplingError(f"unreadable capacitance in: {line}") from None
        if first == second or farads < 0:
            raise CouplingError(f"capacitor on one net or negative: {line}")
        pair = frozenset((first, second))
        capacitors[pair] = capacitors.get(pair, 0.0) + farads
    if not capacitors:
        raise CouplingError("no capacitor lines")
    return capacitors


def read_file(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CouplingError(f"can't read {path}: {error.strerror}") from None


def total(capacitors, net):
    return sum(value for pair, value in capacitors.items() if net in pair)


def coupling(capacitors, first, second):
    return capacitors.get(frozenset((first, second)), 0.0)


def plate_differences(capacitors):
    """[(plate, to suma, to sumb, difference)] in farads."""
    rows = []
    for plate in PLATES:
        to_a, to_b = (coupling(capacitors, plate, net) for net in SUMMING)
        rows.append((plate, to_a, to_b, to_a - to_b))
    return rows


def worst(rows):
    """The row whose last column is largest in magnitude."""
    return max(rows, key=lambda row: abs(row[-1]))


def spread(first, second):
    """Difference of two twin values over their mean, in percent."""
    mean = (first + second) / 2
    return 0.0 if mean == 0 else 100 * abs(first - second) / mean


def twin_rows(capacitors):
    rows = []
    for left, right in TWINS:
        a, b = coupling(capacitors, *left), coupling(capacitors, *right)
        rows.append((f"{left[0]}-{left[1]}", a, f"{right[0]}-{right[1]}", b, spread(a, b)))
    for left, right in (("xa", "xb"), ("ya", "yb"), ("outp", "outn"), ("suma", "sumb")):
        a, b = total(capacitors, left), total(capacitors, right)
        rows.append((f"{left} total", a, f"{right} total", b, spread(a, b)))
    return rows


def check_nets(capacitors, nets):
    present = set().union(*capacitors)
    missing = [net for net in nets if net not in present]
    if missing:
        raise CouplingError("no capacitance on " + " ".join(missing))


def report(capacitors):
    check_nets(capacitors, NETS)
    lines = ["wiring capacitance per net (fF)"]
    lines += [f"{net:<6} {FEMTO * total(capacitors, net):8.2f}" for net in NETS]
    lines += ["", "X plates to the summing nodes (fF)", "plate      suma     sumb   difference"]
    rows = plate_differences(capacitors)
    for plate, to_a, to_b, difference in rows:
        lines.append(f"{plate:<6} {FEMTO * to_a:8.2f} {FEMTO * to_b:8.2f} {FEMTO * difference:+10.2f}")
    plate, *_, difference = worst(rows)
    lines.append(f"worst difference {FEMTO * abs(difference):.2f} fF ({plate})")
    lines += ["", "twin couplings (fF)"]
    rows = twin_rows(capacitors)
    for left, a, right, b, percent in rows:
        lines.append(f"{left:<11} {FEMTO * a:8.2f}   {right:<11} {FEMTO * b:8.2f}   spread {percent:5.1f} %")
    lines.append(f"worst spread {worst(rows)[-1]:.1f} % ({worst(rows)[0]}, {worst(rows)[2]})")
    lines.append(f"suma-sumb {FEMTO * coupling(capacitors, 'suma', 'sumb'):.2f} fF, "
                 f"xa-xb {FEMTO * coupling(capacitors, 'xa', 'xb'):.2f} fF")
    return "\n".join(lines) + "\n"


def read_instances(text):
    """[(instance, [nets], cell)] of the X lines of a schematic."""
    instances = []
    for line in logical_lines(text):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "Xx":
            instances.append((words[0], words[1:-1], words[-1]))
    return instances


def read_ports(text):
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CouplingError("no .subckt line")
    return match.group(1).split()


def inside_blocks(schematic, blocks):
    """Capacitors of the blocks' own extractions, their nets named as in the flat core."""
    inside = {}
    for instance, nets, cell in read_instances(schematic):
        if cell.startswith("sky130_"):
            continue
        path = pathlib.Path(blocks) / f"{cell}.spice"
        text = read_file(path)
        ports = read_ports(text)
        if len(ports) != len(nets):
            raise CouplingError(f"{path} has {len(ports)} ports, {instance} connects {len(nets)}")
        names = dict(zip(ports, nets))
        for pair, value in read_capacitors(text).items():
            renamed = frozenset(names.get(net, f"{instance.lower()}_{net}") for net in pair)
            inside[renamed] = inside.get(renamed, 0.0) + value
    if not inside:
        raise CouplingError("the schematic has no block instances")
    return inside


def loop_wiring(capacitors, inside):
    """The loop bench's core wiring lines, [(name, first, second, farads)]."""
    check_nets(capacitors, NETS)
    kept = []
    for index, first in enumerate(NETS):
        for second in NETS[index + 1:]:
            value = coupling(capacitors, first, second) - coupling(inside, first, second)
            if value >= KEPT:
                kept.append((f"cc_{first}_{second}", first, second, value))
    lines = []
    for net in NETS:
        value = total(capacitors, net) - total(inside, net)
        value -= sum(row[3] for row in kept if net in row[1:3])
        lines.append((f"cw_{net}", net, "0", value))
    return lines + kept


def format_wiring(lines):
    return "".join(f"{name} {first} {second} {FEMTO * value:.1f}f\n" for name, first, second, value in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiscode.couplings")
    parser.add_argument("extracted", help="flat extraction of the core")
    parser.add_argument("--loop-wiring", action="store_true", help="print the loop bench's core wiring lines")
    parser.add_argument("--blocks", help="folder of the blocks' own extractions, CELL.spice")
    parser.add_argument("--schematic", default=SCHEMATIC, help="the core's schematic, for its instances")
    args = parser.parse_args(argv)
    try:
        capacitors = read_capacitors(read_file(args.extracted))
        if args.loop_wiring:
            if not args.blocks:
                parser.error("--loop-wiring needs --blocks")
            inside = inside_blocks(read_file(args.schematic), args.blocks)
            sys.stdout.write(format_wiring(loop_wiring(capacitors, inside)))
        else:
            sys.stdout.write(report(capacitors))
    except (CouplingError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
