# ---------------------------------------------------------------------------
# runner.py  ngspice batch runs, one process per core, cached
# ---------------------------------------------------------------------------
import hashlib
import json
import os
import queue
import re
import shutil
import signal
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from ..errors import TavisError
from .deck import Deck

INCLUDE = re.compile(r'^[ \t]*\.(include|inc|lib)[ \t]+"?([^"\s]+)"?[ \t]*(\S*)', re.IGNORECASE | re.MULTILINE)
RECORD = re.compile(r"^tavis\s+(\S+)\s+(\S+)((?:\s+\S+=\S*)*)\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *(\S+)", re.MULTILINE)
USAGE = re.compile(r"^[ \t]*rusage[ \t]*$", re.MULTILINE)
ERROR = re.compile(r"\berror\b|\bfatal\b|singular matrix|timestep too small", re.IGNORECASE)


class DeckError(TavisError, RuntimeError):
    def __init__(self, path: Path, reason: str):
        super().__init__(f"{path}: {reason}")
        self.path = path
        self.reason = reason


class Interrupted(BaseException):
    """SIGINT or SIGTERM in the main thread.

    Derived from BaseException, as KeyboardInterrupt is, so that no handler
    of ordinary errors on the way up takes it for a failed step.
    """

    def __init__(self, number: int):
        super().__init__(signal.Signals(number).name)
        self.number = number
        self.signal = signal.Signals(number).name
        self.during = ""
        self.stopped = 0


def raise_interrupted(number, frame):
    raise Interrupted(number)


@contextmanager
def stop_on_signals():
    """SIGINT and SIGTERM raise Interrupted in the main thread while the block runs."""
    previous = {number: signal.signal(number, raise_interrupted) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


@dataclass
class DeckResult:
    name: str
    key: str
    records: list[dict]
    seconds: float
    peak_kb: int
    cached: bool
    load_seconds: float | None = None
    transient_seconds: float | None = None


def ngspice_version(command: str = "ngspice") -> str:
    try:
        text = subprocess.run([command, "-v"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DeckError(Path(command), f"cannot run {command} -v: {error}") from None
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise DeckError(Path(command), f"{command} -v printed no version")
    return match.group(0)


def included_files(path: Path, found: dict | None = None) -> list[Path]:
    """The file and every file it reaches through .include, .inc or .lib FILE SECTION."""
    found = {} if found is None else found
    path = Path(path).resolve()
    if path in found:
        return list(found)
    if not path.is_file():
        raise DeckError(path, "included file is missing")
    found[path] = None
    for match in INCLUDE.finditer(path.read_text(errors="replace")):
        keyword, target, section = match.groups()
        # a lone ".lib NAME" opens a section of the file itself
        if keyword.lower() == "lib" and not section:
            continue
        included_files(path.parent / target, found)
    return list(found)


def parse_records(path: Path, text: str) -> list[dict]:
    records = []
    for line in text.splitlines():
        if not line.startswith("tavis"):
            continue
        match = RECORD.match(line)
        if not match:
            raise DeckError(path, f"unparsed result line {line!r}")
        record = {"id": match.group(1), "status": match.group(2)}
        for pair in match.group(3).split():
            name, value = pair.split("=", 1)
            if value == "":
                raise DeckError(path, f"point {record['id']}: no value for {name}")
            try:
                record[name] = float(value)
            except ValueError:
                raise DeckError(path, f"point {record['id']}: {name}={value} is not a number") from None
        records.append(record)
    return records


def read_times(path: Path, deck_text: str, output: str) -> tuple[float | None, float | None]:
    """Model load and transient seconds from a deck's first and last rusage."""
    asked = len(USAGE.findall(deck_text))
    if asked == 0:
        return None, None
    found = ELAPSED.findall(output)
    if asked != 2 or len(found) != 2:
        raise DeckError(path, f"{len(found)} elapsed times printed for {asked} rusage lines, not 2")
    try:
        first, last = float(found[0]), float(found[1])
    except ValueError:
        raise DeckError(path, f"elapsed time {found[0]!r} or {found[1]!r} is not a number") from None
    if not 0 <= first <= last:
        raise DeckError(path, f"elapsed times {first} and {last} s are out of order")
    return first, last - first


def read_peak(deck: Path, path: Path) -> int:
    """Resident peak in kB, the last line GNU time wrote."""
    try:
        lines = path.read_text().strip().splitlines()
    except OSError:
        raise DeckError(deck, f"GNU time wrote no peak memory to {path.name}") from None
    if not lines or not lines[-1].strip().isdigit() or int(lines[-1]) <= 0:
        raise DeckError(deck, f"{path.name}: no peak memory in {' / '.join(lines)!r}")
    return int(lines[-1])


def write_atomically(path: Path, text: str) -> None:
    """Write through a temporary name and a rename, so an interrupted write leaves no file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


class Runner:
    def __init__(self, build: Path, workers: int, command: str = "ngspice", timer: str = "time",
                 setpriv: str = "setpriv", progress=None):
        if workers < 1:
            raise DeckError(Path(build), f"{workers} workers asked; at least one is needed")
        self.build = Path(build)
        self.workers = workers
        self.command = command
        self.version = ngspice_version(command)
        self.timer = shutil.which(timer)
        if self.timer is None:
            raise DeckError(Path(build), f"GNU time ({timer}) is not installed; it measures each deck's memory")
        self.setpriv = shutil.which(setpriv)
        if self.setpriv is None:
            raise DeckError(Path(build), f"util-linux setpriv ({setpriv}) is not installed; it ends each ngspice "
                                         f"with the build that started it")
        self.cache_dir = self.build / "cache"
        self.run_dir = self.build / "runs"
        self.history: dict[str, DeckResult] = {}
        self.digests: dict = {}
        # told of each batch, each deck run and each clean batch's results
        self.progress = progress

        # running ngspice process groups, and whether the build is stopping
        self.guard = threading.Lock()
        self.running: set[subprocess.Popen] = set()
        self.stopping = False

    # --- Cache -------------------------------------------------------------

    def include_digest(self, path: Path) -> bytes:
        """Digest of a file and of everything it includes, once per runner and path as given."""
        if path not in self.digests:
            digest = hashlib.sha256()
            for member in included_files(Path(path).resolve()):
                digest.update(str(member).encode() + b"\0" + member.read_bytes() + b"\0")
            self.digests[path] = digest.digest()
        return self.digests[path]

    def key(self, deck: Deck) -> str:
        digest = hashlib.sha256()
        digest.update(deck.text.encode())
        for path in deck.includes:
            digest.update(b"\0include\0" + self.include_digest(path))
        digest.update(b"\0ngspice\0" + self.version.encode())
        return digest.hexdigest()

    def entry(self, key: str) -> Path:
        return self.cache_dir / key[:2] / f"{key}.json"

    def lookup(self, deck: Deck, key: str) -> DeckResult | None:
        path = self.entry(key)
        if not path.is_file():
            return None
        stored = json.loads(path.read_text())
        return DeckResult(deck.name, key, stored["records"], stored["seconds"], stored["peak_kb"], True,
                          stored.get("load_seconds"), stored.get("transient_seconds"))

    def store(self, result: DeckResult) -> None:
        write_atomically(self.entry(result.key), json.dumps({
            "deck": result.name, "records": result.records, "seconds": result.seconds, "peak_kb": result.peak_kb,
            "load_seconds": result.load_seconds, "transient_seconds": result.transient_seconds}))

    # --- Execution ---------------------------------------------------------

    def execute(self, deck: Deck, key: str, folder: Path) -> DeckResult:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{deck.name}.sp"
        path.write_text(deck.text)
        peak = folder / f"{deck.name}.peak"
        peak.unlink(missing_ok=True)
        started = time.monotonic()
        with open(folder / f"{deck.name}.out", "w") as out, open(folder / f"{deck.name}.err", "w") as err:
            # ngspice's peak comes from GNU time, which forks it from its own
            # small process. A child forked from this process would report
            # the Python parent's resident memory when it is the larger.
            # GNU time and ngspice form a process group of their own, which
            # stop() ends whole. For a build killed outright, GNU time is
            # killed when this worker thread ends and ngspice when GNU time
            # ends. The parent death signal is cleared on fork, hence setpriv
            # at both levels.
            guard = [self.setpriv, "--pdeathsig", "KILL"]
            with self.guard:
                if self.stopping:
                    raise DeckError(path, "not started: the build is stopping")
                process = subprocess.Popen([*guard, self.timer, "-f", "%M", "-o", peak.name,
                                            *guard, self.command, "-b", path.name],
                                           cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                                           start_new_session=True)
                self.running.add(process)
            try:
                returncode = process.wait()
            finally:
                with self.guard:
                    self.running.discard(process)
        seconds = time.monotonic() - started
        output = (folder / f"{deck.name}.out").read_text(errors="replace")
        errors = (folder / f"{deck.name}.err").read_text(errors="replace")
        reported = next((line.strip() for line in (errors + "\n" + output).splitlines() if ERROR.search(line)), None)
        if returncode != 0:
            # GNU time notes a signal in its output file and exits with 128 + signal
            note = peak.read_text().strip().partition("\n")[0] if peak.is_file() else ""
            if "signal" in note:
                raise DeckError(path, f"ngspice was stopped: {note.lower()}")
            raise DeckError(path, f"ngspice ended with status {returncode}"
                                  + (f" and reported: {reported}" if reported else ""))
        if reported:
            raise DeckError(path, f"ngspice reported: {reported}")
        peak_kb = read_peak(path, peak)
        records = parse_records(path, output)
        if not records:
            raise DeckError(path, "no result lines")
        load, transients = read_times(path, deck.text, output)
        return DeckResult(deck.name, key, records, seconds, peak_kb, False, load, transients)

    def stop(self) -> int:
        """Start no more decks and end the running ones; the number ended."""
        with self.guard:
            self.stopping = True
            running = list(self.running)
        for process in running:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        return len(running)

    def run(self, decks: list[Deck]) -> dict[str, DeckResult]:
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise ValueError("deck names must be unique within one run")
        results: dict[str, DeckResult] = {}
        failures: list[DeckError] = []
        pending: queue.Queue = queue.Queue()
        to_run = []
        for deck in decks:
            key = self.key(deck)
            hit = self.lookup(deck, key)
            if hit:
                results[deck.name] = hit
            else:
                pending.put((deck, key))
                to_run.append(deck)
        lock = threading.Lock()
        if self.progress is not None and to_run:
            self.progress.started(to_run)

        # Each batch runs in a new folder, so a rerun never shares one with a
        # deck of a killed build.
        batch = None
        if to_run:
            self.run_dir.mkdir(parents=True, exist_ok=True)
            batch = Path(tempfile.mkdtemp(prefix="batch.", dir=self.run_dir))

        def work(index: int) -> None:
            folder = batch / f"worker{index}"
            while not self.stopping:
                try:
                    deck, key = pending.get_nowait()
                except queue.Empty:
                    return
                try:
                    result = self.execute(deck, key, folder)
                    with lock:
                        # a deck that ends as the build stops is not kept
                        if self.stopping:
                            return
                        self.store(result)
                        results[deck.name] = result
                        if self.progress is not None:
                            self.progress.finished(deck, result)
                except DeckError as error:
                    with lock:
                        failures.append(error)
                except Exception as error:
                    # any other fault of a worker, such as a full disk while storing, fails its deck
                    with lock:
                        failures.append(DeckError(folder / f"{deck.name}.sp", f"worker failed: {error!r}"))

        threads = [threading.Thread(target=work, args=(index,), daemon=True)
                   for index in range(min(self.workers, len(to_run)))]
        try:
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        except BaseException as error:
            # a signal or any fault here: end every deck before leaving
            stopped = self.stop()
            for thread in threads:
                if thread.is_alive():
                    thread.join()
            if isinstance(error, Interrupted):
                error.stopped = stopped
            raise
        self.history.update(results)
        if failures:
            raise failures[0] if len(failures) == 1 else DeckError(
                failures[0].path, f"{failures[0].reason} (and {len(failures) - 1} more failed decks)")

        # a batch keeps its decks to read unless every one ran clean
        if batch is not None and len(results) == len(decks):
            shutil.rmtree(batch)
        if self.progress is not None:
            self.progress(decks, results)
        return results
