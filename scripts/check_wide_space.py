#!/usr/bin/env python3
"""Wide-line spacing on Metal1 to Metal5 and TopMetal2 of a built GDS."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from layout_rules import main, wide_spacing_violations  # noqa: E402

if __name__ == "__main__":
    sys.exit(main("check_wide_space", "wide-line spaces", wide_spacing_violations))
