#!/usr/bin/env python3
# ===========================================================================
# crossed.py    Crossed-corner runs and their report
# ===========================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.chdir(ROOT)

from fultap.crossed import main

if __name__ == "__main__":
    sys.exit(main())
