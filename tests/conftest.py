import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
for folder in ("model", "scripts"):
    sys.path.insert(0, str(root / folder))
