# Test setup

import sys
from pathlib import Path

# put the repository root and the layout scripts on the path so that bqm and draw import without an install
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "layout"))
