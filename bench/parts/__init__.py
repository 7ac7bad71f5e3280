"""Block measurements of bench `blocks`: one module a block group, each with measure(ctx).

Context runs the modules' plain ngspice decks at the corner's process and supply and at the
temperature asked for: the corner's models and `.param vdd` from the corner header with its
`.temp` line replaced, the kit's standard cells, and the cells' netlists in place of the deck's
own `.include ../netlist/NAME.sp` lines (signoff's cell netlist when it runs the bench).

Runs that do not wait for each other go side by side through Context.map, at most JOBS ngspice
processes at once. Each starts in a slot folder of its own (the runner writes the folder's
.spiceinit as it starts a run, which a run starting beside it in the same folder could read half
written); its files then move into the run folder under the same names.
"""

import os
import queue
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from haglo import corners, ngspice  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
# ngspice runs side by side at most: each is one thread (num_threads=1), and a part's runs come
# in threes, one a temperature
JOBS = 3
# scheduling priority of benches blocks and check below bench loop's, whose settling run is the
# longest chain when the corners' benches share the machine
NICE = 5
INCLUDE = re.compile(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""")
TEMP_LINE = re.compile(r"(?im)^\s*\.temp\s+\S+\s*$")


def side_by_side(function, items, jobs=JOBS):
    """function(item) for every item, at most jobs at once, each in a thread of its own; the
    results in the items' order. When some raise, the first error in the items' order is raised
    once every item has ended (none is left running)."""
    items = list(items)
    if len(items) <= 1 or jobs <= 1:
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=min(jobs, len(items))) as pool:
        futures = [pool.submit(function, item) for item in items]
    errors = [future.exception() for future in futures if future.exception() is not None]
    if errors:
        raise next((error for error in errors if not isinstance(error, Stopped)), errors[0])
    return [future.result() for future in futures]


def together(*calls, jobs=JOBS):
    """Each call (no arguments) side by side, as side_by_side; their results in order."""
    return side_by_side(lambda call: call(), calls, jobs)


class Stopped(ngspice.SimulationError):
    """A run not started, since another run or measurement of its context had failed."""


class Run:
    def __init__(self, values, raw):
        self.values, self.raw = values, raw


class Context:
    """What a part module sees: the corner, the run folder and a deck runner."""

    def __init__(self, corner, process, passives, vdd, header_text, cells, folder, temps=TEMPS, jobs=JOBS):
        self.corner, self.process, self.passives, self.vdd = corner, process, passives, vdd
        self.temps = tuple(float(t) for t in temps)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if len(TEMP_LINE.findall(header_text)) != 1:
            raise ngspice.SimulationError("the corner header must hold exactly one .temp line")
        self.header_text = header_text
        self.cells = {Path(p).stem: Path(p).resolve() for p in cells} if not isinstance(cells, (str, Path)) else None
        self.cell_file = Path(cells).resolve() if isinstance(cells, (str, Path)) else None
        self.jobs = jobs
        self.runs = 0
        self._children_at_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self._slots = queue.Queue()
        for k in range(jobs):
            self._slots.put(self.folder / f"slot{k + 1}")
        self._count = threading.Lock()
        self._failed = threading.Event()

    @property
    def cpu_s(self):
        """The user CPU of every child ended since the context began (its ngspice runs, in all:
        the differences around runs that overlap would count each other)."""
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self._children_at_start

    def map(self, function, items):
        """function(item) for every item side by side (each ctx.run waits for a free slot); the
        results in the items' order. Once one fails, no further run of the context starts, and
        the first error in the items' order is raised when all have ended."""
        def guarded(item):
            if self._failed.is_set():
                raise Stopped("not started: an earlier run or measurement failed")
            try:
                return function(item)
            except BaseException:
                self._failed.set()
                raise
        return side_by_side(guarded, items, self.jobs)

    def each(self, *calls):
        """Each call (no arguments) side by side, as map; their results in order."""
        return self.map(lambda call: call(), calls)

    def log(self, text):
        print(f"* {text}", flush=True)

    def header(self, temp):
        return TEMP_LINE.sub(f".temp {temp:g}", self.header_text)

    def deck(self, deck, temp, params=None):
        """The deck's text as it runs: title, corner header at temp, standard cells, then the
        deck's lines with each cell include swapped for the corner's netlist."""
        path = (ROOT / deck).resolve()
        lines = path.read_text().split("\n")
        out = [lines[0], self.header(temp).rstrip("\n"), f'.include "{corners.stdcell_spice()}"']
        cells_done = False
        for line in lines[1:]:
            match = INCLUDE.match(line)
            if match:
                target = (path.parent / match[1]).resolve()
                if target.parent == ROOT / "netlist" and target.stem != "haglo":
                    if self.cell_file is not None:
                        if not cells_done:
                            out.append(f'.include "{self.cell_file}"')
                            cells_done = True
                        continue
                    if target.stem not in self.cells:
                        raise ngspice.SimulationError(f"{deck}: {target.stem} is not a cell of this run")
                    target = self.cells[target.stem]
                if not target.is_file():
                    raise ngspice.SimulationError(f"{deck}: include {match[1]} not found")
                line = f'.include "{target}"'
            out.append(line)
        text = "\n".join(out)
        extra = "\n".join(f".param {name}={value}" for name, value in (params or {}).items())
        end = re.search(r"(?im)^\.end\s*$", text)
        if end is None:
            raise ngspice.SimulationError(f"{deck}: no .end line")
        return text[:end.start()] + extra + "\n" + text[end.start():]

    def run(self, deck, name, temp, params=None, raw=False, minutes=20):
        """Run one deck at temp; returns its printed figures and, with raw, its saved vectors.
        Its deck, log and output files land in the run folder as NAME.sp, NAME.log, NAME.raw."""
        text = self.deck(deck, temp, params)
        slot = self._slots.get()
        try:
            if self._failed.is_set():
                raise Stopped(f"{name} not started: an earlier run or measurement failed")
            with self._count:
                self.runs += 1
            try:
                log = ngspice.run(text, slot, name, minutes, raw)
            except ngspice.SimulationError as error:
                self._failed.set()
                raise ngspice.SimulationError(str(error).replace(str(slot), str(self.folder))) from None
            finally:
                self._empty(slot)
        finally:
            self._slots.put(slot)
        data = ngspice.read_raw(self.folder / f"{name}.raw") if raw else None
        return Run(ngspice.values(log), data)

    def _empty(self, slot):
        """Move a slot's files (all but its start-up file) into the run folder."""
        for path in slot.iterdir():
            if path.name != ".spiceinit":
                os.replace(path, self.folder / path.name)


def bench_context(parser, args, blocks, bench, corner_temp_only=False):
    """A command bench's context and the command that made its figures: under signoff from its
    SIGNOFF_* variables, by hand from args.corner, args.out and args.schematic (the drawn cells'
    schematics in place of their extraction); blocks are the cells of a hand run. At TEMPS, or at
    the corner's temperature alone with corner_temp_only."""
    if "SIGNOFF_HEADER" in os.environ:
        env = os.environ
        temps = (float(env["SIGNOFF_TEMP"]),) if corner_temp_only else TEMPS
        ctx = Context(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env.get("SIGNOFF_RES") or "typ",
                      float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_HEADER"]).read_text(), env["SIGNOFF_NETLIST"],
                      Path(env["SIGNOFF_DIR"]), temps=temps)
        return ctx, f"signoff run signoff/haglo.toml (bench {bench})"
    if not (args.corner and args.out):
        parser.error("by hand, give --corner and --out")
    process, passives, vdd, temp = corners.CORNERS[args.corner]
    ctx = Context(args.corner, process, passives, vdd, corners.corner_header(args.corner),
                  corners.cell_files(blocks, args.schematic), Path(args.out),
                  temps=(temp,) if corner_temp_only else TEMPS)
    return ctx, " ".join([f"python3 bench/{bench}.py", *sys.argv[1:]])


def show_figures(figures, ctx, started):
    """Print a bench's figures as name = value lines, with cpu_s (the user CPU of the bench and of
    every process it ran, in all), sim_runs and wall_s after them."""
    figures = {**figures,
               "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
               + resource.getrusage(resource.RUSAGE_SELF).ru_utime,
               "sim_runs": ctx.runs, "wall_s": time.time() - started}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
