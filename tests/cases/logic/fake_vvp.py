#!/usr/bin/env python3
"""Stand-in for vvp that prints the stored log of the testbench named by its image"""

import sys
from pathlib import Path

image = Path(sys.argv[2])
print((Path(__file__).parent / f"{image.stem}.log").read_text(), end="")
