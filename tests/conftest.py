# =============================================================================
# conftest.py            puts benches/ on the import path for pytest
# =============================================================================
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
