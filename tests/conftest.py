# ==================================================================================================
# conftest.py
# Puts the tests' own modules on the path
# ==================================================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
