import os
import queue
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class RunError(Exception):
    pass


def render(template, **values):
    """Fill a deck template's {{name}} fields; every field must be given and every value used."""
    text = (DECKS / template).read_text()
    names = set(PLACEHOLDER.findall(text))
    missing = names - set(values)
    unused = set(values) - names
    if missing or unused:
        raise RunError(f"deck template {template}: missing {sorted(missing)}, unused {sorted(unused)}")
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


@dataclass
class Result:
    deck: Path
    log: Path
    text: str


ERROR_LINE = re.compile(r"^(?:Error|ERROR)\b|\bfailed!|^\s*Fatal|^\s*doAnalyses:|timestep too small",
                        re.M)


class Runner:
    """A pool of ngspice workers, each in its own run folder with the kit's .spiceinit."""

    def __init__(self, kit, jobs=None, build="build", ngspice="ngspice"):
        self.kit = kit
        self.jobs = jobs or os.cpu_count() or 1
        self.ngspice = shutil.which(ngspice)
        if self.ngspice is None:
            raise RunError(f"{ngspice} not found on PATH")
        self.root = Path(build).resolve() / "run"
        self.folders = queue.Queue()
        for index in range(self.jobs):
            folder = self.root / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(kit.spiceinit, folder / ".spiceinit")
            self.folders.put(folder)
        self.pool = ThreadPoolExecutor(max_workers=self.jobs)
        self.environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name,
                                OMP_NUM_THREADS="1")
        self.count = 0
        self.lock = threading.Lock()

    def submit(self, name, text):
        return self.pool.submit(self._run, name, text)

    def run(self, name, text):
        return self.submit(name, text).result()

    def close(self):
        self.pool.shutdown(wait=True)

    def _run(self, name, text):
        folder = self.folders.get()
        try:
            deck = folder / f"{name}.sp"
            log = folder / f"{name}.log"
            deck.write_text(text)
            with open(log, "w") as handle:
                process = subprocess.run([self.ngspice, "-b", deck.name], cwd=folder,
                                         env=self.environment, stdout=handle,
                                         stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            with self.lock:
                self.count += 1
            output = log.read_text(errors="replace")
            if process.returncode != 0:
                raise RunError(f"ngspice exited {process.returncode}: deck {deck}, log {log}")
            error = ERROR_LINE.search(output)
            if error:
                line = output[error.start():].splitlines()[0].strip()
                raise RunError(f"ngspice: {line}: deck {deck}, log {log}")
            return Result(deck, log, output)
        finally:
            self.folders.put(folder)


def progress(message):
    print(message, file=sys.stderr, flush=True)
