"""Runs the domino benches on stand-in cells, one ngspice thread a run and one run a core."""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tools import tool

ROOT = Path(__file__).resolve().parent.parent
DAND2 = ROOT / "benches" / "dand2.sp"
CASES = ROOT / "tests" / "cases" / "dand2"
STANDIN = CASES / "standin.spice"
STANDIN_SLOW = CASES / "standin_slow.spice"
DOR2 = ROOT / "benches" / "dor2.sp"
DOR2_STANDIN = ROOT / "tests" / "cases" / "dor2" / "standin.spice"

SUPPLY_V = 1.2

# A knob of standin.spice that a job does not set keeps this value.
PLAIN_KNOBS = {"standin_eval_level": 0.5, "standin_prech_level": 0.5, "standin_stack": "0"}

# Most stand-in runs take 20 to 40 s, and a whole XOR2 deck with slow knobs (late_precharge_yn_bn_early of
# test_dxor2_bench.py) took 567 s beside other runs on eight cores. This catches a hung ngspice, not a slow one.
TIMEOUT_S = 1800


@dataclass(frozen=True)
class Job:
    """One run of a deck on stand-in cells."""
    hold_ps: float
    deck_text: str = None
    include: bool = True
    deck: Path = DAND2
    knobs: dict = field(default_factory=dict)
    standin: Path = STANDIN


def run(folder, job):
    """Runs one job in its own folder; returns the exit code and the log."""
    body = (job.deck_text or job.deck.read_text()).split("\n", 1)[1]
    head = [f"* {job.deck.stem} bench on {job.standin.stem}", f".param vdd={SUPPLY_V}", f".param standin_hold={job.hold_ps}p"]
    head += [f".param {name}={value}" for name, value in {**PLAIN_KNOBS, **job.knobs}.items()]
    if job.include:
        head.append(f".include {job.standin}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([tool("ngspice"), "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    return done.returncode, done.stdout + done.stderr


def run_all(folder, jobs):
    """Runs {name: Job} at once on the cores this process may use; returns {name: (code, log)}."""
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, folder / name, job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}
