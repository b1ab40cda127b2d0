"""Merges the parallel fingers of an extracted cell into multiplied kit devices.

Magic writes every finger of a generated device as an instance of its own, and the kit's varactor
model is a nonlinear charge expression that ngspice evaluates for each. Instances with the same
model, nodes and sizes become one instance with m set to their count, which ngspice simulates to
the same waveform. Everything else in the netlist is kept as written.

    python3 -m picklock.extraction INPUT OUTPUT CELL
"""

import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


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


def split_instance(line):
    """Name, nodes, model, sizes (without m) and multiplier of one kit-device instance."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)]
    if len(models) != 1 or models[0] < 2:
        raise ExtractionError(f"unreadable device line: {line.strip()!r}")
    at = models[0]
    sizes, count = [], 1
    for word in words[at + 1:]:
        if "=" not in word:
            raise ExtractionError(f"a size without a value: {line.strip()!r}")
        name, value = word.split("=", 1)
        if name.lower() == "m":
            try:
                count = int(value)
            except ValueError as error:
                raise ExtractionError(f"a multiplier that is not a count: {line.strip()!r}") from error
            if count < 1:
                raise ExtractionError(f"a multiplier under 1: {line.strip()!r}")
        else:
            sizes.append(word)
    return words[0], tuple(words[1:at]), words[at], tuple(sizes), count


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
            for (nodes, model, sizes), (name, count) in groups.items():
                multiplier = [f"m={count}"] if count > 1 else []
                out.append(" ".join([name, *nodes, model, *sizes, *multiplier]))
            inside = False
            out.append(line)
            continue
        if inside and keyword.startswith("x") and any(word.startswith(KIT_PREFIX) for word in words):
            name, nodes, model, sizes, count = split_instance(line)
            before += count
            key = (nodes, model, sizes)
            first, total = groups.get(key, (name, 0))
            groups[key] = (first, total + count)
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
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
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
