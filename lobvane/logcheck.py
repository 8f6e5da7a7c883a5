# ==============================================================================
# logcheck.py                Failure scan of an ngspice log
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

END_MARKER = "LOBVANE RUN COMPLETE"

FAILURES = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"\berror\b",
    r"\bfatal\b",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"unknown (subckt|model|parameter|device)",
    r"can't find model",
    r"could not find a valid modelname",
    r"singular matrix",
)]

SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
OP_START = re.compile(r"^Doing analysis at TEMP", re.IGNORECASE)
OP_END = re.compile(r"^(Initial Transient Solution|No\. of Data Rows)", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^Note: .*stepping completed", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

def scan(text, marker=END_MARKER):
    """Offending (line number, line) pairs, and whether the end marker is present."""
    failures = []
    complete = False
    solving = False
    retried = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped == marker:
            complete = True
            continue

        # The title echo repeats the deck's first line, which may name errors.
        if stripped.startswith("Circuit:"):
            continue

        # A singular matrix met while the operating point is solved is retried
        # by gmin or source stepping, and counts only when no stepping
        # completes before the solution is printed.
        if OP_START.search(stripped):
            failures.extend(retried)
            retried = []
            solving = True
            continue
        if OP_END.search(stripped):
            failures.extend(retried)
            retried = []
            solving = False
            continue
        if STEPPING_DONE.search(stripped):
            retried = []
            continue
        if solving and SINGULAR.search(stripped):
            retried.append((number, stripped))
            continue
        if any(pattern.search(stripped) for pattern in FAILURES):
            failures.append((number, stripped))
    failures.extend(retried)
    return sorted(failures), complete


def check_log(path, marker=END_MARKER):
    """Raise ValueError naming the first offending line or a missing marker."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    failures, complete = scan(path.read_text(errors="replace"), marker)
    if failures:
        number, line = failures[0]
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise ValueError(f"{path}:{number}: {line}{more}")
    if not complete:
        raise ValueError(f"{path}: no line '{marker}', the run stopped short")
    return True


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.logcheck",
                                     description="Scan an ngspice log for failures and its end marker.")
    parser.add_argument("path")
    parser.add_argument("--marker", default=END_MARKER)
    args = parser.parse_args(argv)

    try:
        check_log(args.path, args.marker)
    except (ValueError, OSError) as error:
        print(f"lobvane.logcheck: {error}", file=sys.stderr)
        return 1
    print("failures = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
