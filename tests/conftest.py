import sys
from pathlib import Path

# import niptac from this checkout whatever the working directory
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
