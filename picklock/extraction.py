import sys
from pathlib import Path

USAGE = "python3 -m picklock.extraction INPUT OUTPUT CELL"
KIT_PREFIX = "sky130_fd_pr__"
TRANSISTORS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_hvt")
MIM = ("cap_mim_m3_1", "cap_mim_m3_2")
VARACTORS = ("cap_var_lvt", "cap_var_hvt")
RESISTORS = ("res_high_po_0p35", "res_high_po_0p69")
JUNCTIONS = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    """An extracted netlist that cannot be merged."""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kind_of(model, line):
    name = model[len(KIT_PREFIX):]
    for kind, names in (("transistor", TRANSISTORS), ("mim", MIM), ("varactor", VARACTORS), ("resistor", RESISTORS)):
        if name in names:
            return kind
    raise ExtractionError(f"a kit device that the merge does not know: {line.strip()!r}")


def split_instance(line):
    """Name, nodes, model, sizes (without the count) and count of one kit-device instance."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)]
    if len(models) != 1 or models[0] < 2:
        raise ExtractionError(f"unreadable device line: {line.strip()!r}")
    at = models[0]
    sizes, count = {}, 1
    for word in words[at + 1:]:
        if "=" not in word:
            raise ExtractionError(f"a size without a value: {line.strip()!r}")
        name, value = word.split("=", 1)
        name = name.lower()
        if name in ("mult", "mf", "vm"):
            raise ExtractionError(f"a device that already carries the kit's count: {line.strip()!r}")
        if name == "m":
            try:
                count = int(value)
            except ValueError as error:
                raise ExtractionError(f"a multiplier that is not a count: {line.strip()!r}") from error
            if count < 1:
                raise ExtractionError(f"a multiplier under 1: {line.strip()!r}")
        else:
            sizes[name] = value
    return words[0], tuple(words[1:at]), words[at], sizes, count


def number(value, line):
    try:
        return float(value)
    except ValueError as error:
        raise ExtractionError(f"a size that is not a number: {line.strip()!r}") from error


def format_number(value):
    return f"{value:.6g}"


# MERGE
# Fingers of one device in parallel become one instance. Transistors match in either order of
# source and drain, because the kit's transistor is symmetric, and each finger's junctions are summed
# on the node they sit on. Junctions are linear in area and in perimeter beyond the width, so the sum
# over the count simulates the same, unless a perimeter is under the width, where the model clamps.
# The kit scales mismatch by its own count parameter, which ngspice's m leaves at 1, so a merged
# instance carries that count too and averages as its fingers would. mult and mf change nothing else.
# The varactor's count, vm, also multiplies its charge, and signoff's extraction check reads a
# varactor's size from m alone, so merged varactors carry m and keep one finger's mismatch.
class Group:
    def __init__(self, name, nodes, model, kind, sizes):
        self.name, self.nodes, self.model, self.kind, self.sizes = name, nodes, model, kind, sizes
        self.count = 0
        self.area, self.perimeter = {}, {}

    def add(self, nodes, sizes, count, line):
        self.count += count
        if self.kind != "transistor":
            return
        width = number(sizes["w"], line)
        drain, source = nodes[0], nodes[2]
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            value = number(sizes[perimeter], line)
            if value < width:
                raise ExtractionError(f"a junction perimeter under the width, which the model clamps: {line.strip()!r}")
            self.area[node] = self.area.get(node, 0.0) + count * number(sizes[area], line)
            self.perimeter[node] = self.perimeter.get(node, 0.0) + count * value

    def lines(self):
        count, sizes = self.count, dict(self.sizes)
        if self.kind == "transistor":
            drain, source = self.nodes[0], self.nodes[2]
            shares = 2 if drain == source else 1
            sizes["ad"] = format_number(self.area[drain] / count / shares)
            sizes["pd"] = format_number(self.perimeter[drain] / count / shares)
            sizes["as"] = format_number(self.area[source] / count / shares)
            sizes["ps"] = format_number(self.perimeter[source] / count / shares)
        words = [self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in sizes.items())]
        if count == 1:
            return [" ".join(words)]
        if self.kind in ("transistor", "resistor"):
            return [" ".join(words + [f"m={count}", f"mult={count}"])]
        if self.kind == "mim":
            return [" ".join(words + [f"m={count}", f"mf={count}"])]
        return [" ".join(words + [f"m={count}"])]


# VARACTOR NODESET
# An operating point found by gmin stepping can throw a varactor's inner node, which in DC hangs on
# the varactor's gate resistance alone, over a hundred volts away, where the kit's charge expression
# overflows cosh(). Mismatch samples of pfdcp did so at tt and ss. Those nodes start at mid-rail,
# from the corner's vdd, because a guess of 0.9 V still failed one sample at 1.71 V.
def varactor_nodeset(groups):
    entries = [f"v({group.name.lower()}.p2)={{vdd/2}}" for group in groups if group.kind == "varactor"]
    return [".nodeset " + " ".join(entries[k:k + 4]) for k in range(0, len(entries), 4)]


def group_key(nodes, model, kind, sizes, line):
    if kind == "transistor":
        if len(nodes) != 4:
            raise ExtractionError(f"a transistor without four nodes: {line.strip()!r}")
        missing = [name for name in ("w", "l", *JUNCTIONS) if name not in sizes]
        if missing:
            raise ExtractionError(f"a transistor without {', '.join(missing)}: {line.strip()!r}")
        drain, gate, source, body = nodes
        others = tuple(sorted((key, value) for key, value in sizes.items() if key not in JUNCTIONS))
        return (model, gate, body, frozenset((drain, source)), others)
    return (model, nodes, tuple(sorted(sizes.items())))


def merge_parallel(text, cell):
    """The netlist with the parallel kit devices of subcircuit `cell` merged, and the counts before and after."""
    out, groups, inside, found = [], {}, False, False
    before = 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if found:
                raise ExtractionError(f"subcircuit {cell} is defined twice")
            inside, found = True, True
            out.append(line)
            continue
        if inside and keyword == ".ends":
            for group in groups.values():
                out.extend(group.lines())
            out.extend(varactor_nodeset(groups.values()))
            inside = False
            out.append(line)
            continue
        if inside and keyword.startswith("x") and any(word.startswith(KIT_PREFIX) for word in words):
            name, nodes, model, sizes, count = split_instance(line)
            kind = kind_of(model, line)
            before += count
            key = group_key(nodes, model, kind, sizes, line)
            if key not in groups:
                groups[key] = Group(name, nodes, model, kind, sizes)
            groups[key].add(nodes, sizes, count, line)
            continue
        out.append(line)
    if not found:
        raise ExtractionError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise ExtractionError(f"subcircuit {cell} has no .ends")
    if not groups:
        raise ExtractionError(f"subcircuit {cell} holds no kit device")
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 4:
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2
    source, target, cell = Path(argv[1]), Path(argv[2]), argv[3]
    try:
        text, before, after = merge_parallel(source.read_text(), cell)
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* {cell} from {source}, parallel fingers merged by picklock/extraction.py\n" + text)
    print(f"{cell}: {before} kit devices in {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
