"""ngspice decks run in batches: one run folder a deck, one ngspice thread a run, a pool of workers sharing the cores.

Every deck sets num_threads=1 itself; the runner refuses one that does not, since several threads a run
would oversubscribe the cores that the workers share. A run that crashes, prints an error or passes its
time-out comes back as its NgspiceError, never as output, so its caller fails the trial.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from slatik.ngspice import NgspiceError, batch


@dataclass(frozen=True)
class Job:
    key: tuple
    folder: Path
    deck: str
    name: str = "run.sp"


@dataclass(frozen=True)
class Result:
    key: tuple
    folder: Path
    output: str | None = None
    error: str | None = None

    @property
    def ok(self):
        return self.error is None


def _one(job, timeout):
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", job.deck, re.MULTILINE | re.IGNORECASE):
        return Result(job.key, job.folder, error=f"the deck of {job.key} does not set num_threads=1")
    folder = Path(job.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / job.name).write_text(job.deck)
        return Result(job.key, folder, output=batch(folder, job.name, timeout))
    except (NgspiceError, OSError) as error:
        return Result(job.key, folder, error=str(error))


def run(jobs, workers, timeout):
    """Every job's Result, in the order of the jobs, whatever order they finish in."""
    jobs = list(jobs)
    keys = [job.key for job in jobs]
    if len(set(keys)) != len(keys):
        raise ValueError("two jobs share a key")
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two jobs share a run folder")
    if workers < 1:
        raise ValueError(f"{workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: _one(job, timeout), jobs))
