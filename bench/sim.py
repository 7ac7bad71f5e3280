#!/usr/bin/env python3
"""Run one block bench by hand at one corner, as signoff would: the kit's models for the corner,
its temperature and vdd ahead of the deck, the deck's relative includes made absolute, ngspice in
batch in a run folder of its own. Prints the deck's 'name = number' lines; exits non-zero on any
ngspice error or failed measure.

    python3 bench/sim.py bench/vco.sp --corner tt --out build/runs/vco_tt [--temp 125] [--vdd 1.14]
        [--process ss] [--passives wcs] [--mismatch --seed N] [--param name=value ...]
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from haglo import corners, ngspice  # noqa: E402

KIT_LINE = re.compile(r"(?i)^\s*\.(lib|inc\w*)\s+\S*(libs\.tech|corner\w+\.lib)")


def assemble(deck_path, header, params):
    deck_path = Path(deck_path).resolve()
    lines = deck_path.read_text().split("\n")
    out = [lines[0], header.rstrip("\n"), f'.include "{corners.stdcell_spice()}"']
    for line in lines[1:]:
        if KIT_LINE.match(line):
            continue
        match = re.match(r"""(?i)^(\s*\.inc\w*\s+)['"]?([^'"\s]+)['"]?(.*)$""", line)
        if match and not Path(match[2]).is_absolute():
            target = (deck_path.parent / match[2]).resolve()
            if not target.exists():
                target = (deck_path.parents[1] / match[2]).resolve()
            if not target.exists():
                raise SystemExit(f"{deck_path}: include {match[2]} not found")
            line = f'{match[1]}"{target}"{match[3]}'
        out.append(line)
    text = "\n".join(out)
    end = re.search(r"(?im)^\.end\s*$", text)
    extra = "\n".join(f".param {p}" for p in params)
    if end:
        text = text[:end.start()] + extra + "\n" + text[end.start():]
    else:
        text += "\n" + extra + "\n.end\n"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--out", required=True, help="run folder (made if missing)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--process")
    parser.add_argument("--passives")
    parser.add_argument("--mismatch", action="store_true", help="the kit's mismatch sections, one sample")
    parser.add_argument("--seed", type=int, default=1, help="ngspice's seed for the mismatch sample")
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--raw", action="store_true", help="also write the saved vectors to DECK.raw")
    args = parser.parse_args()
    changes = {key: getattr(args, key) for key in ("temp", "vdd", "process", "passives") if getattr(args, key) is not None}
    header = corners.corner_header(args.corner, args.mismatch, **changes) + f".option seed={args.seed}\n"
    text = assemble(args.deck, header, args.param)
    try:
        log = ngspice.run(text, args.out, Path(args.deck).stem, args.minutes, args.raw)
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    deck_words = set(re.findall(r"\w+", text.lower()))
    for name, value in ngspice.values(log).items():
        if name.lower() in deck_words and name.lower() not in ("stack",):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
