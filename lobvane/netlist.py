# ==============================================================================
# netlist.py                 Transistor instances of a SPICE deck
# ==============================================================================

import argparse
import pathlib
import sys


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(path, seen=None, title=False):
    """Lines of a deck and its .include files, continuations joined and
    comments dropped; with title, the first line is the deck's title."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    if title:
        raw = raw[1:]
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = []
    for line in lines:
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() == ".include":
            if len(words) < 2:
                raise NetlistError(f"{path}: .include without a file")
            included = pathlib.Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            out += logical_lines(included, seen)
        else:
            out.append(text)
    return out


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def instance_count(path):
    """Transistor instances (lines starting with N or M, expanded through
    every subcircuit instance) of the deck's top level."""
    lines = logical_lines(path, title=True)
    subcircuits = {}
    top = []
    current = None
    for text in lines:
        words = text.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1].lower()
            subcircuits[current] = []
        elif key == ".ends":
            current = None
        elif key[0] in "nmx":
            target = top if current is None else subcircuits[current]
            if key[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise NetlistError(f"instance without a subcircuit: {text}")
                target.append(names[-1].lower())
            else:
                target.append(None)

    def count(items, depth):
        if depth > 30:
            raise NetlistError("subcircuits nest deeper than 30 levels")
        total = 0
        for item in items:
            if item is None:
                total += 1
            elif item not in subcircuits:
                raise NetlistError(f"no subcircuit {item}")
            else:
                total += count(subcircuits[item], depth + 1)
        return total

    return count(top, 0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    counter = commands.add_parser("count", help="transistor instances of a deck")
    counter.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        devices = instance_count(args.deck)
    except NetlistError as error:
        print(f"lobvane.netlist: {error}", file=sys.stderr)
        return 1
    print(f"devices = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
