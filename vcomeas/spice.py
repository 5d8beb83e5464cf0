"""ngspice runs inside signoff's command benches."""
import os
import resource
import subprocess
import sys
from pathlib import Path

from .record import MeasurementError, check_log

ROOT = Path(__file__).resolve().parent.parent


class Session:
    """The corner, header, netlist and folder that signoff hands to a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.corner = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vband = float(environment.get("SIGNOFF_VBAND", "1.2"))
        self.temp = float(environment.get("SIGNOFF_TEMP", "27"))
        self.seed = int(environment.get("SIGNOFF_SEED") or 0)
        self.top = ROOT / "design" / "vco122.spice"
        self.runs = 0

    def run(self, name, body, timeout_points=None):
        """Write and run one deck; return its log text, failing on any abort."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join([
            f"* {name} at {self.corner}",
            f".include {self.header}",
            f".include {self.netlist}",
            *([f".include {self.top}"] if self.top else []),
            body,
            ".end",
            "",
        ]))
        self.runs += 1
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise MeasurementError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
        return check_log(log)

    def report(self):
        """Print the count and CPU time of the simulations this bench has run."""
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"runs = {self.runs}")
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def bench(name, main):
    """Run a bench's main function, failing with its message when a measurement cannot stand."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
