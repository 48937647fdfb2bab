#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ldopy import gmid  # noqa: E402

if __name__ == "__main__":
    sys.exit(gmid.main(ROOT))
