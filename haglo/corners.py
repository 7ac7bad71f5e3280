"""The corners of the specification, and the ngspice header that loads the kit for one of them.

The same corners stand in signoff/haglo.limits.toml; this module serves hand runs of the block
benches (bench/sim.py) and the crossings, where a corner is taken apart into process, supply,
temperature and passives.
"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# drawn cells: hand runs simulate their extraction, as signoff's runs do (`make extract` writes it
# with `signoff extract signoff/haglo.toml sspd`, capacitance only); the schematic has no wire loads
DRAWN = {"sspd": "build/extracted/sspd.spice"}

# a shunt from every node to ground, as signoff/haglo.toml's [spice] options give every signoff
# run: it ties nodes that only leakage holds, which at ss, 1.14 V and -40 C left the whole PLL
# with no operating point; at 1 V it adds 1 pA a node (the filter's leakage budget is 0.5 nA)
RSHUNT = 1e12

# name: (mos section, passive section, vdd, temp)
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27.0),
    "slow": ("ss", "wcs", 1.14, 125.0),
    "fast": ("ff", "bcs", 1.26, -40.0),
}


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice/models")
    if not folder.is_dir():
        raise RuntimeError(f"no ngspice models under {folder}")
    return folder


def header(process, passives, vdd, temp, mismatch=False):
    """The lines that load the kit at one point: MOS, resistors, capacitors, bipolars, temperature, vdd."""
    if process not in ("tt", "ss", "ff", "sf", "fs") or passives not in ("typ", "bcs", "wcs"):
        raise ValueError(f"unknown corner {process}/{passives}")
    end = "_mismatch" if mismatch else ""
    folder = model_dir()
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {folder}/cornerRES.lib res_{passives}{end}",
             f".lib {folder}/cornerCAP.lib cap_{passives}{end}",
             f".lib {folder}/cornerHBT.lib hbt_{passives}{end}",
             f".temp {temp:g}", f".param vdd={vdd:g}", f".option rshunt={RSHUNT:g}"]
    return "\n".join(lines) + "\n"


def corner_header(name, mismatch=False, **changes):
    process, passives, vdd, temp = CORNERS[name]
    return header(changes.get("process", process), changes.get("passives", passives),
                  changes.get("vdd", vdd), changes.get("temp", temp), mismatch)


def stdcell_spice():
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise RuntimeError(f"no standard-cell netlist at {path}")
    return path


def spiceinit(folder):
    """The start-up file that ngspice reads from the run folder: the kit's OSDI models, one thread."""
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_files(names, schematic=False, root=ROOT):
    """The netlist of each cell for a hand run: netlist/NAME.sp, or a drawn cell's extraction
    (schematic=True: its schematic, which has no wire loads). A drawn cell whose extraction is
    missing is an error, never a silent schematic."""
    files = []
    for name in names:
        if name in DRAWN and not schematic:
            path = Path(root, DRAWN[name])
            if not path.is_file():
                raise FileNotFoundError(f"{DRAWN[name]} is missing: `make extract` writes it "
                                        f"(or run on the schematic, which has no wire loads)")
        else:
            path = Path(root, "netlist", f"{name}.sp")
        files.append(path)
    return files
