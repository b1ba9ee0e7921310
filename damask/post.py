"""Post step of a signoff bench"""

import os
import sys
from pathlib import Path


def main(tool, report, errors, argv=None):
    """Print the figures that report makes of a bench's log, from argv or from signoff's run folder"""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{tool}: give the bench's log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        lines = report(log.read_text())
    except (OSError, UnicodeDecodeError, *errors) as error:
        print(f"{tool}: {log}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
