"""Merge the parallel fingers of a flat extracted netlist into one instance each, for faster simulation.

Magic extracts every finger of a drawn transistor, and every unit of a capacitor array, as its own device. Fingers
with the same model, width, length, gate and bulk between the same two nodes (in either orientation) are one
device: they become one instance with m equal to their count, whose per-finger junction areas and perimeters are
the fingers' totals on each node divided by m, so that the junction capacitance on each node is unchanged. The
kit's subcircuits divide their mismatch by sqrt(w l mult), and m leaves their mult at 1, so the merged instance also
gets mult = m and draws the mismatch of the whole transistor, not that of one finger. A
transistor whose four terminals are one node carries no current and no capacitance and is dropped, as LVS drops a
shorted dummy. Parasitic capacitors, resistors and every node are kept.

    python3 -m tiscode.merge_parallel EXTRACTED.spice MERGED.spice
"""

import pathlib
import sys

AREAS = (("ad", "as"), ("pd", "ps"))


class NetlistError(ValueError):
    """The netlist can't be merged."""


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """(name, nodes, model, {parameter: text}) of an X line that names a kit device."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_")]
    if len(models) != 1:
        raise NetlistError(f"no single kit model in: {line}")
    index = models[0]
    params = {}
    for word in words[index + 1:]:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return words[0], words[1:index], words[index], params


def is_mos(model):
    return "fet" in model


def group_key(nodes, model, params):
    if is_mos(model):
        if len(nodes) != 4:
            raise NetlistError(f"a transistor needs four nodes, has {nodes}")
        drain, gate, source, bulk = nodes
        return (model, gate, bulk, frozenset((drain, source)), params.get("w"), params.get("l"), params.get("m", "1"))
    return (model, tuple(nodes), tuple(sorted(params.items())))


def merged_line(name, group):
    """One instance for a group of parallel devices [(nodes, model, params)]."""
    nodes, model, params = group[0]
    count = len(group)
    base = dict(params)
    if is_mos(model):
        drain, source = nodes[0], nodes[2]
        for drain_key, source_key in AREAS:
            on_drain = on_source = 0.0
            for finger_nodes, _, finger in group:
                pair = (float(finger.get(drain_key, 0)), float(finger.get(source_key, 0)))
                if finger_nodes[0] == drain:
                    on_drain, on_source = on_drain + pair[0], on_source + pair[1]
                else:
                    on_drain, on_source = on_drain + pair[1], on_source + pair[0]
            if drain == source:
                on_drain = on_source = (on_drain + on_source) / 2
            base[drain_key] = f"{on_drain / count:.6g}"
            base[source_key] = f"{on_source / count:.6g}"
    multiplier = int(float(base.pop("m", "1"))) * count
    if "mult" in base:
        raise NetlistError(f"{name} already has a mult")
    text = " ".join(f"{key}={value}" for key, value in base.items())
    # m multiplies the device; the kit's subcircuits scale their mismatch by 1 / sqrt(mult), which m leaves at 1
    return f"{name} {' '.join(nodes)} {model} {text}" + (f" m={multiplier} mult={multiplier}" if multiplier != 1 else "")


def merge(text):
    """The merged netlist text and (devices before, instances after)."""
    out, groups = [], {}
    before = 0
    for line in logical_lines(text):
        if not line[:1] in ("X", "x"):
            out.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        before += 1
        if is_mos(model) and len(set(nodes)) == 1:
            continue
        key = group_key(nodes, model, params)
        if key not in groups:
            groups[key] = (name, [])
            out.append(key)
        groups[key][1].append((nodes, model, params))
    lines = [merged_line(*groups[item]) if isinstance(item, tuple) else item for item in out]
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")
    return "\n".join(lines) + "\n", (before, len(groups))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m tiscode.merge_parallel EXTRACTED.spice MERGED.spice")
    source, target = map(pathlib.Path, argv)
    text, (before, after) = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by tiscode/merge_parallel.py from {source.name}: {before} devices in {after} instances\n"
                      + text)
    print(f"{source} -> {target}: {before} devices in {after} instances")


if __name__ == "__main__":
    main()
