"""Batch ngspice: one run folder per job, the kit's .spiceinit beside each deck,
jobs in parallel on all cores with a progress line each, results read back as arrays."""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import BUILD, pdk
from .corners import Condition

# ngspice keeps going (exit 0) after some failures; these lines in its log mean the run is void.
FAILURE_PATTERNS = re.compile(
    r"(timestep too small|simulation\(s\) aborted|(?<!warning: )singular matrix|no such vector|no convergence|"
    r"gmin stepping failed|source stepping failed|unknown subckt|could not find|"
    r"error on line|fatal error|unable to find definition|couldn't be loaded|not found)",
    re.IGNORECASE)


class SimError(RuntimeError):
    pass


@dataclass
class Job:
    """One ngspice run: a netlist body, a .control script, and the condition it runs at."""
    name: str
    body: str            # circuit netlist (no .lib lines, no .end)
    control: str         # lines inside .control/.endc; write results with wrdata into cwd
    cond: Condition = field(default_factory=Condition)
    outputs: tuple = ()  # files the control script must write
    timeout: float = 600.0

    def deck(self) -> str:
        c = self.cond
        mc = f"setseed {c.seed}\nmc_source\n" if c.mc else ""
        return (f"* {self.name} at {c.name}\n"
                f"{c.lib_lines()}"
                f".temp {c.temp:g}\n"
                f".param vdd={c.vdd:g}\n"
                f"{self.body.rstrip()}\n"
                f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                f"{mc}{self.control.rstrip()}\nquit\n.endc\n.end\n")


@dataclass
class Result:
    job: Job
    run_dir: Path
    seconds: float
    log: str

    def path(self, name: str) -> Path:
        return self.run_dir / name

    def table(self, name: str) -> dict[str, np.ndarray]:
        return read_wrdata(self.run_dir / name)


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimError(f"{path} is empty")
    names = lines[0].split()
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return {n: data[:, i] for i, n in enumerate(names)}


def run_dir_for(job: Job, root: Path | None = None) -> Path:
    root = Path(root) if root else BUILD / "runs"
    safe = re.sub(r"[^A-Za-z0-9_.+-]", "_", f"{job.name}__{job.cond.name}")
    return root / safe


# ngspice 45 fills trnoise's Gaussian pool (the Wallace generator) once at start-up from its
# process id, before .spiceinit, `set rndseed` or `setseed` is read, so every trnoise record
# differs from run to run whatever the deck says (measured: the same running-LO noise deck gave
# 26.56 and 27.47 dB). Each run gets a PID namespace of its own, in which ngspice is process 1:
# the pool, and so every record, is the same on every run; `setseed N` in a deck still varies
# the realization once the first pool (4094 values) is used up. Without root the namespace is
# made inside a user namespace.
NGSPICE = (("unshare", "--pid", "--fork", "--kill-child") if os.geteuid() == 0 else
           ("unshare", "--user", "--map-root-user", "--pid", "--fork", "--kill-child")) + ("ngspice", "-b")


def run_one(job: Job, root: Path | None = None) -> Result:
    d = run_dir_for(job, root)
    d.mkdir(parents=True, exist_ok=True)
    for f in job.outputs:
        (d / f).unlink(missing_ok=True)
    pdk.place_spiceinit(d)
    (d / "deck.sp").write_text(job.deck())
    t0 = time.time()
    try:
        p = subprocess.run([*NGSPICE, "deck.sp"], cwd=d, env=pdk.sim_env(),
                           capture_output=True, text=True, timeout=job.timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{job.name} at {job.cond.name}: ngspice timed out after {job.timeout:.0f} s ({d})")
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    dt = time.time() - t0
    bad = FAILURE_PATTERNS.search(log)
    if p.returncode != 0 or bad:
        why = bad.group(0) if bad else f"exit code {p.returncode}"
        raise SimError(f"{job.name} at {job.cond.name}: {why} (log: {d / 'ngspice.log'})")
    missing = [f for f in job.outputs if not (d / f).exists()]
    if missing:
        raise SimError(f"{job.name} at {job.cond.name}: no output {missing} (log: {d / 'ngspice.log'})")
    return Result(job, d, dt, log)


def default_jobs() -> int:
    return int(os.environ.get("CHIRMIX_JOBS", os.cpu_count() or 1))


def run_all(jobs: list[Job], workers: int | None = None, root: Path | None = None,
            stream=sys.stderr) -> list[Result]:
    """Run jobs in parallel; print one progress line per finished job; raise on any failure
    after all jobs have finished, naming every failed job and condition."""
    workers = workers or default_jobs()
    n = len(jobs)
    done = 0
    results: list[Result | None] = [None] * n
    errors = []

    def work(i):
        return i, run_one(jobs[i], root)

    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(work, i) for i in range(n)]
        for fut in as_completed(futs):
            done += 1
            try:
                i, r = fut.result()
                results[i] = r
                print(f"[{done}/{n}] {r.job.name} {r.job.cond.name} ok ({r.seconds:.1f} s)",
                      file=stream, flush=True)
            except SimError as e:
                errors.append(str(e))
                print(f"[{done}/{n}] FAILED {e}", file=stream, flush=True)
    if errors:
        raise SimError(f"{len(errors)} of {n} runs failed:\n  " + "\n  ".join(errors))
    return results  # type: ignore[return-value]
