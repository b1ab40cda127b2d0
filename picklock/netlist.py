"""Reads and assembles SPICE netlists, schematic or extracted."""

import hashlib
import re
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ROOT = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class NetlistError(ValueError):
    """A netlist that does not hold what is asked of it."""


def number(text):
    """Value of a SPICE number such as 0.18, 5e-6 or 650000u."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def subcircuits(text):
    """Ports and instance lines (as words) of every subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flatten(found, name, nets=None, prefix=""):
    """Instances below a subcircuit as (path, nets, model, parameters), nets named from its top."""
    if name not in found:
        raise NetlistError(f"the netlist holds no {name}")
    ports, lines = found[name]
    mapping = dict(zip(ports, nets or ports))
    devices = []
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model, terminals = terminals[-1], terminals[:-1]
        local = [mapping.get(net, prefix + net) for net in terminals]
        path = prefix + words[0].lower()
        if model in found:
            devices += flatten(found, model, local, path + ".")
        else:
            devices.append((path, local, model, parameters))
    return devices


# ASSEMBLY
def strip_subcircuits(text, names):
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def netlist_text(netlist_path, standins=()):
    """Listed cells from the signed-off netlist, the levels above them from spice/, and any stand-ins."""
    parts = [strip_subcircuits(Path(netlist_path).read_text(), standins)]
    for name in standins:
        path = ROOT / "benches" / "standin" / f"{name}.spice"
        if not path.exists():
            raise NetlistError(f"no stand-in {path}")
        parts.append(path.read_text())
    if "picklock" not in standins:
        if "div_mmd" not in standins:
            parts.append((ROOT / "spice" / "div_mmd.spice").read_text())
        parts.append((ROOT / "spice" / "picklock.spice").read_text())
    return "\n".join(parts)


def netlist_digest(netlist_path):
    """SHA-256 of the netlist that a fit simulates, without comments, blank lines or the lines' indent.

    A parameter set records it, so that a bench reading a committed set can tell whether the set
    was fitted on the circuit in front of it. The loop decks leave the fractional divider's held
    chain out (picklock/transistor_loop.py), so the digest is taken without it too."""
    lines = (line.strip() for line in netlist_text(netlist_path, ("div_mmd",)).splitlines())
    kept = [line for line in lines if line and not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


# BENCH SOURCES
def levels(prefix, bits, value, vdd, suffix="", noiseless=False):
    """A bit vector as held sources, each through 1 kOhm."""
    quiet = " noisy=0" if noiseless else ""
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0.0
        lines.append(f"v{prefix}{bit}{suffix} {prefix}{bit}{suffix}_s 0 {level}")
        lines.append(f"r{prefix}{bit}{suffix} {prefix}{bit}{suffix}_s {prefix}{bit}{suffix} 1k{quiet}")
    return "\n".join(lines)
