"""What a command bench gets from signoff: its corner, its cells and its run folder."""

import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class BenchError(Exception):
    """A bench that can't run: a missing variable, file or corner value."""


@dataclass(frozen=True)
class Bench:
    name: str
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    vdd: float
    vcc: float
    temp: float
    seed: int

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def cpu_seconds():
    """CPU time of this process and of the runs it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def header_param(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the corner header sets no {name}")
    return float(match.group(1))


def spiceinit_text():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi}/{model}.osdi" for model in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def write_spiceinit(workdir):
    """ngspice reads .spiceinit from its working folder; the system one loads no kit models."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())


def from_environment(name, header=None, netlist=None, workdir=None, environ=None):
    """Read the SIGNOFF_* variables, check the files and write the run folder's .spiceinit.

    Explicit paths stand in for the variables, for runs outside signoff.
    """
    environ = os.environ if environ is None else environ
    try:
        header = Path(header or environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(netlist or environ["SIGNOFF_NETLIST"]).resolve()
        workdir = Path(workdir or environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise BenchError(f"{name} bench: {missing} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{name} bench: {path} is missing")
    text = header.read_text()
    try:
        vdd = float(environ.get("SIGNOFF_VDD") or header_param(text, "vdd"))
        vcc = float(environ.get("SIGNOFF_VCC") or header_param(text, "vcc"))
        temp = float(environ.get("SIGNOFF_TEMP") or 27.0)
        seed = int(environ.get("SIGNOFF_SEED") or 1)
    except ValueError as error:
        raise BenchError(f"{name} bench: {error}") from None
    corner = environ.get("SIGNOFF_CORNER", "tt")
    write_spiceinit(workdir)
    return Bench(name, header, netlist, workdir, corner, vdd, vcc, temp, seed)
