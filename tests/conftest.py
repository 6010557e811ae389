"""Test set-up"""

import sys
from pathlib import Path

# Put the project root on the path, since a bare pytest call does not add the current folder.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# Load the package ahead of the tests, so that numpy starts with one thread
import nunap  # noqa: E402,F401
