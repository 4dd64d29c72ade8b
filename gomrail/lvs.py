"""Match verdict of each cell from the netgen report that signoff extract leaves."""

import argparse
import pathlib
import re
import sys

from gomrail import MeasureError

REPORT = "netgen.out"
FINAL = re.compile(r"^Final result:(.*)", re.MULTILINE | re.DOTALL)


def verdict(folder):
    """The cell name, whether it matched, and netgen's final words, read from one extract folder."""
    folder = pathlib.Path(folder)
    cell = folder.name.rpartition(".extract.")[2]
    if not cell or cell == folder.name:
        raise MeasureError(f"{folder} is not a folder of signoff extract (CONFIG.extract.CELL)")
    path = folder / "cells" / cell / REPORT
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{cell}: cannot read {path}: {error.strerror}") from None

    # netgen writes one final result for each pass, and the last is the whole cell's.
    finals = FINAL.findall(text)
    if not finals:
        raise MeasureError(f"{cell}: {path} holds no final result")
    words = " ".join(line.strip() for line in finals[-1].splitlines() if line.strip() not in ("", "."))
    if not words:
        raise MeasureError(f"{cell}: the final result of {path} is empty")
    matched = words.startswith("Circuits match") and "Property errors" not in words
    return cell, matched, words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gomrail.lvs", description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/CONFIG.extract.CELL folders")
    args = parser.parse_args(argv)

    failed = 0
    for folder in args.folders:
        try:
            cell, matched, words = verdict(folder)
        except MeasureError as error:
            print(f"gomrail.lvs: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{cell}: {'matched' if matched else 'not matched'} ({words})")
        failed += not matched
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
