"""Print tests/unmet.toml as a Markdown table (called by .ci/run at its end)."""

import sys
import tomllib
from pathlib import Path

FIELDS = ("figure", "target", "measured", "reason")


def load(path):
    rows = tomllib.loads(Path(path).read_text()).get("unmet", [])
    for i, row in enumerate(rows, 1):
        missing = [f for f in FIELDS if not str(row.get(f, "")).strip()]
        if missing:
            raise SystemExit(f"{path}: row {i} lacks {', '.join(missing)}")
    return rows


def main(path="tests/unmet.toml"):
    rows = load(path)
    print(f"## Figures not yet met ({len(rows)})")
    if not rows:
        print("none")
        return 0
    print("| " + " | ".join(FIELDS) + " |")
    print("|" + "---|" * len(FIELDS))
    for row in rows:
        print("| " + " | ".join(str(row[f]) for f in FIELDS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
