"""ngspice runs of the characteriser: one folder and one single-threaded ngspice process a run."""

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SEED = 1


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits=ROOT / "signoff" / "ibdomino.limits.toml", config=ROOT / "signoff" / "ibdomino.toml"):
    """The corners of the specification, each with the Liberty path that the configuration gives it."""
    try:
        limits_data = tomllib.loads(Path(limits).read_text())
        config_data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners: {error}") from error
    paths = {}
    for entry in config_data.get("corner", []):
        libs = entry.get("lib", [])
        if len(libs) != 1:
            raise CharacteriseError(f"{config}: corner {entry.get('name')} must name exactly one lib")
        paths[entry["name"]] = libs[0]
    found = {}
    for entry in limits_data.get("corner", []):
        keys = {"name", "process", "vdd", "temp", "res", "cap"}
        if set(entry) - keys or not {"name", "process", "vdd", "temp"} <= set(entry):
            raise CharacteriseError(f"{limits}: corner {entry.get('name')} has keys {sorted(entry)}")
        corner = Corner(**entry)
        if corner.name not in paths:
            raise CharacteriseError(f"{config}: corner {corner.name} has no lib path")
        found[corner.name] = (corner, paths[corner.name])
    if not found:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    return found


DIODE_CORNERS = ("tt", "ss", "ff")


def models(corner, pdk_root=None):
    """The kit's model sections at a corner, the same ones that signoff's decks load."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not root.is_dir():
        raise CharacteriseError(f"no ngspice models at {root} (is PDK_ROOT set?)")
    # cornerDIO.lib has no skewed sections, so sf and fs take the typical diodes, as signoff's decks do
    diode = corner.process if corner.process in DIODE_CORNERS else "tt"
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{diode}")]
    lines = [f".lib {root / name} {section}" for name, section in sections]
    return "\n".join(lines + [f".include {root / 'sg13g2_bondpad.lib'}"])


def spiceinit(pdk_root=None):
    folder = Path(pdk_root or os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise CharacteriseError(f"no OSDI models in {folder}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in files]) + "\n"


# RUNS
@dataclass
class Run:
    """One deck: its body holds the circuit, the analysis and the measures, and reads the netlists given."""
    name: str
    body: str
    netlists: tuple
    measures: tuple
    corner: Corner

    def deck(self):
        head = [f"* {self.name} at {self.corner.name}", models(self.corner), f".option seed={SEED}",
                f".temp {self.corner.temp}", f".param vdd={self.corner.vdd}"]
        head += [f".include {Path(path).resolve()}" for path in self.netlists]
        return "\n".join(head) + "\n" + self.body.rstrip() + "\n.end\n"


_VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)((\s+\w+=\s*\S+)*)\s*$")
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!)", re.I)
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to open|^undefined parameter|too (few|many) parameters", re.I)


def read_measures(run, text):
    """The values of the run's measures in an ngspice log; any error, failed or missing measure raises."""
    failed = [match[1] or match[2] for match in map(_FAILED.match, text.splitlines()) if match]
    if failed:
        raise CharacteriseError(f"run {run.name}: measure {', '.join(failed)} failed")
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise CharacteriseError(f"run {run.name}: ngspice reported '{errors[0][:160]}'")
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line.strip())
        if match and match[1].lower() in run.measures:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CharacteriseError(f"run {run.name}: measure {match[1]} reads '{match[2]}', not a number")
            values[match[1].lower()] = value
    missing = [name for name in run.measures if name not in values]
    if missing:
        raise CharacteriseError(f"run {run.name}: no value for {', '.join(missing)} in the output")
    return values


def execute(run, folder):
    """Runs one deck in its own folder and returns its measures."""
    for path in run.netlists:
        if not Path(path).is_file():
            raise CharacteriseError(f"run {run.name}: netlist {path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(run.deck())
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise CharacteriseError(f"run {run.name}: cannot start ngspice: {error}") from error
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    values = read_measures(run, text)
    if done.returncode != 0:
        raise CharacteriseError(f"run {run.name}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return values


def workers():
    return len(os.sched_getaffinity(0))


def run_all(runs, folder, jobs=None):
    """Runs every deck, at most jobs at a time (default: the cores this process may use). Returns values by run name."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise CharacteriseError("two runs share a name")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {run.name: pool.submit(execute, run, folder / run.name) for run in runs}
        return {name: future.result() for name, future in futures.items()}
