import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy

ERROR_PATTERN = re.compile(
    r"(^error|\berror:|\bfatal\b|singular matrix|timestep too small|no convergence|"
    r"simulation\(s\) aborted|doanalyses|cannot open|could not find|\bunknown\b|unrecognized|not a valid|\bignored\b)",
    re.IGNORECASE,
)


# a singular matrix at an operating point is a failure unless ngspice reports that gmin or source stepping then
# found it (a node that only capacitors and off transistors hold, such as the one between two series nmos)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def log_errors(text):
    errors, unresolved = [], []
    for line in text.splitlines():
        if SINGULAR.search(line):
            unresolved.append(line.strip())
        elif STEPPED.search(line):
            unresolved = []
        elif ERROR_PATTERN.search(line):
            errors.append(line.strip())
    return errors + unresolved


class SimulationError(Exception):
    def __init__(self, message, deck=None, log=None, lines=()):
        detail = [message]
        if deck:
            detail.append(f"  deck: {deck}")
        if log:
            detail.append(f"  log:  {log}")
        detail += [f"  | {line}" for line in lines]
        super().__init__("\n".join(detail))


def version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-(\d+)", result.stdout + result.stderr)
    if not match:
        raise SimulationError("ngspice -v printed no version")
    return f"ngspice-{match[1]}"


def simulate(deck_text, folder, kit, raw_name="out.raw"):
    folder = Path(folder)
    kit.prepare(folder)
    deck = folder / "deck.sp"
    log = folder / "run.log"
    raw = folder / raw_name
    raw.unlink(missing_ok=True)
    deck.write_text(deck_text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=kit.environment(),
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed (exit {result.returncode})", deck, log, errors[:20])
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no {raw_name}", deck, log, text.splitlines()[-10:])
    return raw, seconds


def digest(*parts):
    hasher = hashlib.sha256()
    for part in parts:
        hasher.update(part.encode() if isinstance(part, str) else part)
        hasher.update(b"\0")
    return hasher.hexdigest()[:24]


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def save_atomic(path, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    with temporary.open("wb") as handle:
        numpy.savez(handle, **arrays)
    os.replace(temporary, path)


def load_cached(path):
    with numpy.load(path) as archive:
        return {name: archive[name] for name in archive.files}


def keep_failed(work_root, folder, task):
    # the worker's folder serves its next run, so a failed run's deck and log are copied out of it
    failed = Path(work_root) / "failed" / task["key"]
    failed.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "run.log"):
        if (folder / name).is_file():
            shutil.copyfile(folder / name, failed / name)
    return failed


def _work(job):
    task, work_root, kit, measure = job
    folder = Path(work_root) / f"worker-{os.getpid()}"
    try:
        raw, seconds = simulate(task["deck"], folder, kit)
    except SimulationError as error:
        failed = keep_failed(work_root, folder, task)
        lines = [line.removeprefix("  | ") for line in str(error).splitlines() if line.startswith("  | ")]
        raise SimulationError(f"{task['label']}: {str(error).splitlines()[0]}", failed / "deck.sp", failed / "run.log",
                              lines) from error
    try:
        arrays = measure(raw, task)
    except Exception as error:
        failed = keep_failed(work_root, folder, task)
        raise SimulationError(f"{task['label']}: {error}", failed / "deck.sp", failed / "run.log") from error
    finally:
        raw.unlink(missing_ok=True)
    arrays["core_seconds"] = numpy.array(seconds)
    save_atomic(task["cache"], arrays)
    return task["key"], seconds


class Progress:
    def __init__(self, stage, total, stream=sys.stderr):
        self.stage = stage
        self.total = total
        self.done = 0
        self.started = time.monotonic()
        self.stream = stream
        self.last = -1

    def step(self, count=1):
        self.done += count
        percent = int(100 * self.done / max(self.total, 1))
        if percent // 5 == self.last // 5 and self.done != self.total:
            return
        self.last = percent
        elapsed = time.monotonic() - self.started
        remaining = elapsed / self.done * (self.total - self.done) if self.done else 0.0
        self.stream.write(f"{self.stage}: {self.done}/{self.total} runs, {elapsed:.0f} s elapsed, "
                          f"about {remaining:.0f} s left\n")
        self.stream.flush()


def run_all(stage, tasks, kit, measure, work_root, jobs):
    work_root = Path(work_root)
    pending = [task for task in tasks if not Path(task["cache"]).is_file()]
    cached = len(tasks) - len(pending)
    if cached:
        sys.stderr.write(f"{stage}: {cached} of {len(tasks)} runs found in the cache\n")
    simulated_seconds = 0.0
    if pending:
        progress = Progress(stage, len(pending))
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(_work, (task, work_root, kit, measure)) for task in pending}
            while futures:
                finished, futures = wait(futures, return_when=FIRST_COMPLETED)
                for future in finished:
                    error = future.exception()
                    if error is not None:
                        for other in futures:
                            other.cancel()
                        pool.shutdown(wait=True, cancel_futures=True)
                        raise error
                    simulated_seconds += future.result()[1]
                    progress.step()
    results = [load_cached(task["cache"]) for task in tasks]
    return results, {"runs": len(tasks), "simulated": len(pending), "cached": cached,
                      "simulated_core_seconds": simulated_seconds}
