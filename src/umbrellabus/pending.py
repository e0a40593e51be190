import re
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

GATES = ("reference", "kit-median", "unseen-points", "timed-paths", "reduced-nets", "report-dcalc")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def tool(self):
        return self.reason.startswith("tool:")

    def covers(self, name):
        return fnmatchcase(name, self.key)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.strip().split(None, 1)
        if len(fields) < 2 or not fields[1].strip():
            raise PendingError(f"{path.name}:{number}: a row needs a key and a reason")
        if not re.fullmatch(r"[A-Za-z0-9_.*/&!:+~-]+", fields[0]):
            raise PendingError(f"{path.name}:{number}: cannot read the key '{fields[0]}'")
        rows.append(Row(fields[0], fields[1].strip(), number))
    keys = [row.key for row in rows]
    duplicates = sorted({key for key in keys if keys.count(key) > 1})
    if duplicates:
        raise PendingError(f"{path.name}: {duplicates[0]} is listed twice")
    return rows


def gate_rows(rows):
    listed = []
    for row in rows:
        parts = re.split(r"[:/]", row.key.lower())
        if any(gate in parts for gate in GATES):
            listed.append(row)
    return listed


def limit_table(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"cannot read {path.name}: {error}") from None
    return path.name, data.get("limits", {})


def limits(path):
    name, values = limit_table(path)
    for key in ("arc_error_pct", "arc_error_ps"):
        if key not in values:
            raise PendingError(f"{name} has no limits.{key}")
    return float(values["arc_error_pct"]), float(values["arc_error_ps"])


def reference_limit(path):
    name, values = limit_table(path)
    if "reference_extracted_pct" not in values:
        raise PendingError(f"{name} has no limits.reference_extracted_pct")
    return float(values["reference_extracted_pct"])
