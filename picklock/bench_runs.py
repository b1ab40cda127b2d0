import os
from pathlib import Path

from picklock.netlist import netlist_text
from picklock.transistor_loop import LoopError, run_ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def tran(step, stop, largest=None):
    return f"tran {step:.6e} {stop:.6e} 0 {largest if largest is not None else step:.6e}"


class Bench:
    """Decks of one command bench: the corner's header, the signed-off cells and the levels above
    them, a .param line and the bench's own includes from benches/, each run on one thread."""

    def __init__(self, title, header, netlist_path, folder):
        self.title = title
        self.header = Path(header).resolve()
        self.folder = Path(folder)
        (self.folder / "blocks.spice").write_text(netlist_text(netlist_path))
        self.cpu_s = 0.0

    def run(self, name, includes, params, analysis, record, options="", extra=""):
        settings = " ".join(f"{key}={value}" for key, value in params.items())
        files = "\n".join(f".include {BENCHES / include}" for include in includes)
        deck = f"""{self.title}, {name}
.include {self.header}
.include blocks.spice
.options method=trap xmu=0.4 {options}
.param {settings}
{files}
{extra}
.control
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {name}.txt {record}
.endc
.end
"""
        _, cpu = run_ngspice(deck, name, self.folder)
        self.cpu_s += cpu
        print(f"{name}_cpu_s = {cpu:.1f}")
        return self.folder / f"{name}.txt"
