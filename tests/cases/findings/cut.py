import re
import sys
from pathlib import Path

from umbrellabus.straps.annotation import _group_text

USAGE = "usage: python tests/cases/findings/cut.py SOURCE.lib TARGET.lib CELL..."
CELL = re.compile(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', re.MULTILINE)
TEMPLATE = re.compile(r'^\s*(?:lu_table_template|power_lut_template)\s*\(\s*"?(\w+)"?\s*\)', re.MULTILINE)
REFERENCE = re.compile(r"\(\s*(\w+)\s*\)\s*\{")


def groups(text, pattern):
    found = {}
    for match in pattern.finditer(text):
        body = _group_text(text, match.start())
        if body is None:
            sys.exit(f"the group {match.group(1)} has no closing brace")
        found[match.group(1)] = (match.start(), match.start() + len(body), body)
    return found


def cut(source, cells, command):
    text = source.read_text()
    found = groups(text, CELL)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        sys.exit(f"{source} has no cell {missing[0]}")
    header = text[:min(start for start, _, _ in found.values())].rstrip() + "\n"
    kept = [found[cell][2] for cell in cells]

    # templates that no kept cell names
    used = {name for body in kept for name in REFERENCE.findall(body)}
    for name, (start, end, _) in sorted(groups(header, TEMPLATE).items(), key=lambda item: -item[1][0]):
        if name not in used:
            line_start = header.rfind("\n", 0, start) + 1
            header = header[:line_start] + header[end:].lstrip(" ").removeprefix("\n")

    # the command's own line first, the source's comments after it
    first, rest = header.split("\n", 1)
    return f"{first}\n  /* cut by {command} */\n{rest}" + "".join(f"{body}\n" for body in kept) + "}\n"


def main(arguments):
    if len(arguments) < 3:
        sys.exit(USAGE)
    source, target, *cells = arguments
    command = " ".join(["python tests/cases/findings/cut.py", *arguments])
    Path(target).write_text(cut(Path(source), cells, command))


if __name__ == "__main__":
    main(sys.argv[1:])
