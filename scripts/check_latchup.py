#!/usr/bin/env python3
"""Substrate-tie reach (LU.b) on a built GDS."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from layout_rules import latchup_violations, main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("check_latchup", "N+ Activ in PWell against substrate ties", latchup_violations))
