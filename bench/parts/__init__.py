"""Block measurements of bench `blocks`: one module a block group, each with measure(ctx).

Context runs the modules' plain ngspice decks at the corner's process and supply and at the
temperature asked for: the corner's models and `.param vdd` from the corner header with its
`.temp` line replaced, the kit's standard cells, and the cells' netlists in place of the deck's
own `.include ../netlist/NAME.sp` lines (signoff's cell netlist when it runs the bench).
"""

import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from haglo import corners, ngspice  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
INCLUDE = re.compile(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""")
TEMP_LINE = re.compile(r"(?im)^\s*\.temp\s+\S+\s*$")


class Run:
    def __init__(self, values, raw):
        self.values, self.raw = values, raw


class Context:
    """What a part module sees: the corner, the run folder and a deck runner."""

    def __init__(self, corner, process, passives, vdd, header_text, cells, folder, temps=TEMPS):
        self.corner, self.process, self.passives, self.vdd = corner, process, passives, vdd
        self.temps = tuple(float(t) for t in temps)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if len(TEMP_LINE.findall(header_text)) != 1:
            raise ngspice.SimulationError("the corner header must hold exactly one .temp line")
        self.header_text = header_text
        self.cells = {Path(p).stem: Path(p).resolve() for p in cells} if not isinstance(cells, (str, Path)) else None
        self.cell_file = Path(cells).resolve() if isinstance(cells, (str, Path)) else None
        self.cpu_s = 0.0
        self.runs = 0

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
        """Run one deck at temp; returns its printed figures and, with raw, its saved vectors."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            text = ngspice.run(self.deck(deck, temp, params), self.folder, name, minutes, raw)
        finally:
            self.cpu_s += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            self.runs += 1
        data = ngspice.read_raw(self.folder / f"{name}.raw") if raw else None
        return Run(ngspice.values(text), data)
