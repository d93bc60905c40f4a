# Test setup

import sys
from pathlib import Path

# put the repository root on the path so that bqm imports without an install
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
