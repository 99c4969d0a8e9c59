"""ngspice runs for command benches"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable output."""


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {
        "dir": folder,
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def preamble(env, title):
    """Title, models, corner and cells of a deck of the whole IP."""
    return "\n".join([
        f"* {title}",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "",
    ])


class Session:
    """One ngspice process in pipe mode, so a search parses the circuit once and runs it many times."""

    def __init__(self, env, name, deck):
        self.folder = env["dir"]
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        print(f"starting ngspice on {path.name} at {env['corner']}", flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send([])

    def send(self, commands):
        """Run commands and return what ngspice printed; an error line fails the bench."""
        self.count += 1
        marker = f"helquad_sync_{self.count}"
        for command in commands + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during: {'; '.join(commands) or 'loading'}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip())
        self.log.flush()
        bad = [line for line in lines if _is_error(line)]
        if bad:
            raise BenchError(f"ngspice: {'; '.join(bad[:3])}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def _is_error(line):
    lower = line.lower()
    text = lower.split("->", 1)[-1].strip()
    return (text.startswith("error") or "timestep too small" in lower or "singular matrix" in lower
            or "could not find a valid modelname" in lower or "no such vector" in lower
            or ("checkvalid" in lower and "not available" in lower))


def fail(message):
    """Report a failed bench and exit non-zero."""
    print(f"bench failed: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# Whole-chain decks for command benches

def fixture_sources(trims):
    """The testbench fixture's supply, reference, tuning and trim sources, as benches/fixture.spice has them.

    trims gives each trim pin's level in units of vdd, for example {bit} for an .param bit, or 1.
    """
    lines = ["* supply, reference and tuning as in the testbench fixture",
             "vsupply vdd_pad 0 {vdd}", "rsupply vdd_pad vdd 0.2",
             "iiref vdd iref 50u", "riref vdd iref 10meg",
             "vtune_source tune_pin 0 {tune}", "rtune tune_pin vtune 1k", "", "* trim word"]
    for bit in range(3, -1, -1):
        lines += [f"vtrim{bit} trim{bit}_pin 0 {{{trims[bit]}*vdd}}", f"rtrim{bit} trim{bit}_pin trim{bit} 1k"]
    return "\n".join(lines) + "\n"


TANK_START = """* start near full amplitude
ikick xdut.tank_n xdut.tank_p pwl(0 0 10p 15m 90p 15m 100p 0)
.options method=gear reltol=1e-4
"""


def chain_deck(env, title, saves):
    """The whole IP in the testbench fixture, code 0 and tune 0 until altered."""
    return preamble(env, title) + "\n".join([
        ".param bit3=0 bit2=0 bit1=0 bit0=0 tune=0",
        ".include benches/fixture.spice",
        TANK_START,
        ".save " + " ".join(saves),
        ".end",
        "",
    ])


def setting(code, tune):
    """Commands that set a trim code and a tuning voltage.

    The next run restarts from the balanced operating point with the charge kick of TANK_START, so the
    AC-coupled varactor and buffer gates start where the operating point puts them.
    """
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} out of range")
    bits = [f"alterparam bit{bit}={code >> bit & 1}" for bit in range(4)]
    return bits + [f"alterparam tune={tune}", "reset"]
