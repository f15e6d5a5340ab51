"""Stand-in for ngspice that copies a prepared gain table beside the deck."""

import os
import re
import shutil
import sys
from pathlib import Path

deck = Path(sys.argv[-1])
match = re.search(r">>\s*(\S+)", deck.read_text())
table = os.environ.get("FAKE_TABLE", "")

if match and table and Path(table).is_file():
    shutil.copyfile(table, Path.cwd() / match.group(1))

print(os.environ.get("FAKE_LOG", "fake ngspice done"))
sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
