"""ngspice runs at the library's corners, with the models and options that signoff loads."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "kilt.limits.toml"

DIODE_CORNERS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}

# the lines signoff writes into .spiceinit and ahead of every deck
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FAILED = re.compile(r"^\s*(Error|Fatal)|doAnalyses: TRAN|Timestep too small|simulation\(s\) aborted", re.M)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str


def corners(limits=LIMITS):
    """{name: Corner} from the [[corner]] tables of the locked limits."""
    try:
        tables = tomllib.loads(Path(limits).read_text())["corner"]
        found = {}
        for table in tables:
            found[table["name"]] = Corner(
                table["name"], table["process"], float(table["vdd"]), float(table["temp"]), table["lib"][0]
            )
        return found
    except (OSError, KeyError, IndexError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{limits}: no readable corner table ({error})") from error


def corner(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}; {limits} has {', '.join(table)}")
    return table[name]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SpiceError(f"no ngspice models under {path}")
    return path


def header(where):
    if where.process not in DIODE_CORNERS:
        raise SpiceError(f"corner {where.name}: no diode models for process {where.process!r}")
    models = kit() / "models"
    lines = [
        f"* {where.name}: {where.process}, {where.vdd:g} V, {where.temp:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{where.process}",
        f".lib {models}/cornerMOShv.lib mos_{where.process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {DIODE_CORNERS[where.process]}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {where.temp:g}",
        f".param vdd={where.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit() / "osdi"
    return "\n".join(SPICEINIT + [f"osdi {osdi}/{name}.osdi" for name in OSDI]) + "\n"


def ports(netlist, cell):
    """Port order of the subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"no netlist {netlist}")
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not found:
        raise SpiceError(f"{netlist}: no subcircuit {cell}")
    return found[1].split()


def run(deck, folder):
    """Runs one deck in its own folder and returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    (folder / "run.out").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or FAILED.search(result.stdout + result.stderr)
    if failed:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return result.stdout


class Session:
    """One ngspice process in pipe mode, which takes control-language commands one batch at a time."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / "run.sp").write_text(deck)
        self.log = []
        self.batches = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", "run.sp"],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        self.command([])

    def command(self, lines):
        """What ngspice printed for the lines; SpiceError where it failed or stopped."""
        self.batches += 1
        marker = f"kilt_batch_{self.batches}_done"
        try:
            self.process.stdin.write("\n".join(list(lines) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise self.failure(f"ngspice stopped taking commands ({error})") from error
        found = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise self.failure("ngspice ended before the commands did", found)
            if line.strip() == marker:
                break
            found.append(line)
        text = "".join(found)
        self.log.append(text)
        if FAILED.search(text):
            raise self.failure("ngspice failed", found)
        return text

    def failure(self, reason, lines=()):
        self.close()
        tail = "".join(list(lines)[-8:]).strip()
        return SpiceError(f"{reason} in {self.folder}:\n{tail}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        (self.folder / "run.out").write_text("".join(self.log))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def printed(text):
    """{name: value} from 'name = value' lines that ngspice printed."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[name.lower()] = float(value)
    return values


def waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path}: no waveform data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable waveform data ({error})") from error
    if data.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}
