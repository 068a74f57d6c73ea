# ---------------------------------------------------------------------------
# equality.py  Reduced model include against the full section
# ---------------------------------------------------------------------------
import hashlib
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from ..errors import TavisError
from ..spice.runner import Runner, write_atomically
from .engine import Job, corner_pass
from .plan import bench_for, prepare

# Both includes hold the same device models, so a difference is a fault of the
# reduced set rather than a numerical one.
LIMIT = 1e-4


class EqualityError(TavisError, AssertionError):
    pass


@dataclass(frozen=True)
class Pair:
    corner: str
    cell: str
    point: str
    quantity: str
    reduced: float
    full: float

    @property
    def error(self) -> float:
        for value in (self.reduced, self.full):
            if not math.isfinite(value) or value <= 0:
                raise EqualityError(f"{self.cell} at {self.corner} point {self.point}: {self.quantity} "
                                    f"{value!r} is not a positive time")
        return abs(self.reduced - self.full) / self.full


def worst(pairs: list[Pair]) -> Pair:
    if not pairs:
        raise EqualityError("no point was compared")
    errors = [pair.error for pair in pairs]
    return pairs[errors.index(max(errors))]


def check(pairs: list[Pair], limit: float = LIMIT) -> Pair:
    pair = worst(pairs)
    if pair.error > limit:
        raise EqualityError(f"{pair.cell} at {pair.corner} point {pair.point}: {pair.quantity} "
                            f"{pair.reduced:.7g} s with the reduced include against {pair.full:.7g} s with the "
                            f"full section, {100 * pair.error:.4f} % apart (limit {100 * limit:g} %)")
    return pair


def compare(items: list, runner) -> list[list[Pair]]:
    """The four table corners of every arc, both edges and every side state, with each include.

    items holds (reduced bench, full bench, plans) triples, all run in one pass.
    """
    jobs = []
    for reduced_bench, full_bench, plans in items:
        jobs += [Job(reduced_bench, plans), Job(full_bench, plans, tag="full")]
    corner_pass(jobs, runner)

    found = []
    for reduced, full in zip(jobs[::2], jobs[1::2]):
        if set(reduced.accepted) != set(full.accepted):
            raise EqualityError(f"{reduced.label}: the two includes accepted different points")
        pairs = []
        for key, probe in sorted(reduced.accepted.items(), key=lambda item: item[1].id):
            ours, theirs = reduced.edges[key], full.edges[key]
            # crossing time from the start of the input edge, which is positive where a delay may not be
            for quantity, mine, other in (("crossing", ours.mid, theirs.mid), ("slew", ours.slew, theirs.slew)):
                pairs.append(Pair(reduced.bench.corner.name, reduced.bench.cell, probe.id, quantity, mine, other))
        found.append(pairs)
    return found


# --- Verdicts ----------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    """The worst pair of one check, stored under the key of the includes it compared."""
    corner: str
    values: int
    worst: Pair


def verdict_key(runner, reduced_bench, full_bench) -> str:
    """Both includes' text and files, the netlist and the ngspice version.

    Supply and temperature are left out: they choose no model file, so a
    verdict holds at every corner whose includes are the same.
    """
    digest = hashlib.sha256()
    for bench in (reduced_bench, full_bench):
        digest.update(bench.models.text.encode() + b"\0")
        for path in (*bench.models.files, bench.netlist):
            digest.update(b"\0include\0" + runner.include_digest(path))
    digest.update(b"\0cell\0" + reduced_bench.cell.encode())
    digest.update(b"\0ngspice\0" + runner.version.encode())
    return digest.hexdigest()


def load_verdict(folder: Path, key: str) -> Verdict | None:
    path = Path(folder) / f"{key}.json"
    if not path.is_file():
        return None
    try:
        stored = json.loads(path.read_text())
        return Verdict(stored["corner"], stored["values"], Pair(**stored["worst"]))
    except (ValueError, KeyError, TypeError) as error:
        raise EqualityError(f"{path}: not a stored verdict ({error})") from None


def store_verdict(folder: Path, key: str, verdict: Verdict) -> None:
    write_atomically(Path(folder) / f"{key}.json", json.dumps(
        {"corner": verdict.corner, "values": verdict.values, "worst": asdict(verdict.worst)}))


def checked(items: list, runner, folder: Path) -> list[tuple[Verdict, bool]]:
    """For each (reduced bench, full bench, plans), the stored verdict of its includes, else a fresh one.

    Items whose keys have no verdict yet are compared together, the first of
    each key at its own corner; True marks a verdict that was reused.
    """
    keys = [verdict_key(runner, reduced, full) for reduced, full, _ in items]
    stored = {key: load_verdict(folder, key) for key in dict.fromkeys(keys)}
    fresh: dict = {}
    for index, key in enumerate(keys):
        if stored[key] is None:
            fresh.setdefault(key, index)
    order = list(fresh.values())
    for index, pairs in zip(order, compare([items[index] for index in order], runner) if order else []):
        verdict = Verdict(items[index][0].corner.name, len(pairs), worst(pairs))
        store_verdict(folder, keys[index], verdict)
        stored[keys[index]] = verdict
    return [(stored[key], fresh.get(key) != index) for index, key in enumerate(keys)]


# --- Include check of a flow -------------------------------------------------

TABLE = ("| corner | cell | checked at | values | worst point | quantity | reduced (s) | full (s) | difference (%) |",
         "|---|---|---|---:|---|---|---:|---:|---:|")


def table_row(corner, short: str, verdict: Verdict, reused: bool) -> str:
    pair = verdict.worst
    return (f"| {corner.name} | {short} | {verdict.corner}{' (reused)' if reused else ''} | {verdict.values} | "
            f"{pair.point} | {pair.quantity} | {pair.reduced:.7g} | {pair.full:.7g} | {100 * pair.error:.5f} |")


def wanted_pairs(config, only) -> list[tuple]:
    """(corner, cell) pairs a flow runs directly, or those of CORNER:CELL items among them."""
    corners = {corner.name: corner for corner, _ in config.characterised()}
    wanted = [(corner, short) for corner, cells in config.characterised() for short in cells]
    if not only:
        return wanted
    chosen = []
    for item in only:
        name, colon, short = item.partition(":")
        if not colon or name not in corners or (corners[name], short) not in wanted:
            raise EqualityError(f"{item!r} is not CORNER:CELL of {config.path}")
        chosen.append((corners[name], short))
    return chosen


def include_rows(config, only, workers: int):
    """(corner, cell, verdict, reused, failure or None) of every pair asked for.

    The pairs are checked against the flow and the runner is started at
    once; the benches are made and compared once the first row is asked for.
    """
    setting = prepare(config)
    wanted = wanted_pairs(config, only)
    runner = Runner(Path("build"), workers)

    def rows():
        items = []
        for corner, short in wanted:
            cell = setting.reference.cell(setting.kit.cell(short))
            reduced, plans = bench_for(setting.kit, setting.netlists, cell, setting.header, corner, "reduced")
            full, _ = bench_for(setting.kit, setting.netlists, cell, setting.header, corner, "full")
            items.append((reduced, full, plans))
        for (corner, short), (verdict, reused) in zip(wanted, checked(items, runner, Path("build") / "include-check")):
            failure = None
            try:
                check([verdict.worst])
            except EqualityError as error:
                failure = error
            yield corner, short, verdict, reused, failure

    return rows()
