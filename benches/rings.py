#!/usr/bin/env python3
"""Monitor ring counts as the start-up logic would hold them, for the code table's generator."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import codes  # noqa: E402


def main():
    try:
        found = codes.emulate()
    except codes.CodesError as failure:
        print(f"rings: {failure}", file=sys.stderr)
        return 1
    print(f"count_n = {found.count_n}")
    print(f"count_p = {found.count_p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
