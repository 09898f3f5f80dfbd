# ==============================================================================
# command.py -- decks and ngspice runs of the command benches
# ==============================================================================
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
import os
import re
import subprocess

from . import netlist

TOP_NETS = ["vdd", "0", "inp", "inn", "outp", "outn", "en", "trim1", "trim0"]

# ngspice messages that void a run
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"Unable to open input file|^Undefined parameter|^Too (few|many) parameters",
                   re.M)


class SimulationError(Exception):
    """An ngspice run that failed or left no result."""


@dataclass
class Setting:
    root: Path
    folder: Path
    header: Path
    cells: Path
    vdd: float
    corner: str
    seed: str

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
        return cls(root=Path.cwd(), folder=Path(os.environ["SIGNOFF_DIR"]),
                   header=Path(os.environ["SIGNOFF_HEADER"]), cells=Path(os.environ["SIGNOFF_NETLIST"]),
                   vdd=float(os.environ["SIGNOFF_VDD"]), corner=os.environ.get("SIGNOFF_CORNER", ""),
                   seed=os.environ.get("SIGNOFF_SEED", ""))

    def units(self):
        """Collector and emitter nodes of every npn13G2 in the core."""
        circuits = netlist.read_files([self.cells, self.root / "design/coils.spice",
                                       self.root / "design/riolt.spice"])
        found = netlist.devices(circuits, "riolt", "xdut", TOP_NETS, {"npn13g2"})
        if not found:
            raise SimulationError("no npn13G2 found in the core")
        return found


@dataclass
class Run:
    name: str
    params: dict
    stop: float
    vectors: list
    supply: str = "{vdd}"

    def deck(self, setting):
        params = "\n".join(f".param {key} = {value}" for key, value in self.params.items())
        root = setting.root
        return f"""* {self.name}
.include {setting.header}
.include {setting.cells}
.include {root / 'design/coils.spice'}
.include {root / 'design/riolt.spice'}
{params}
vsupply  vdd 0  {self.supply}
.include {root / 'bench/top.inc'}
.control
save {' '.join(self.vectors)}
tran 1p {self.stop:g} 0 1p
write {self.name}.raw {' '.join(self.vectors)}
.endc
.end
"""


def simulate(setting, run):
    """Run one deck in its own folder and return the path of its raw file."""
    folder = setting.folder / run.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{run.name}.sp"
    deck.write_text(run.deck(setting))
    log = folder / f"{run.name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=dict(os.environ))
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if done.returncode != 0 or fatal:
        reason = fatal.group(0).strip() if fatal else f"exit code {done.returncode}"
        raise SimulationError(f"{run.name}: ngspice failed ({reason}); see {log}")
    raw = folder / f"{run.name}.raw"
    if not raw.is_file():
        raise SimulationError(f"{run.name}: no raw file; see {log}")
    return raw


def pool_size():
    """Simulators that one command bench runs at once."""
    return max(1, int(os.environ.get("RIOLT_JOBS", "4")))


def simulate_all(setting, runs, jobs=None):
    """Run decks side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=jobs or pool_size()) as pool:
        return list(pool.map(lambda run: simulate(setting, run), runs))
