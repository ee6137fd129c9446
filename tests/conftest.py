import sys
from pathlib import Path

# the repo has no pyproject, so make notaboost importable under plain pytest too
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
