"""Entry for `klayout -zz -r`: writes every primitive case into a folder.

KLayout drops PYTHONPATH, so the repository root goes onto sys.path here.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cavlet import cases  # noqa: E402
from cavlet.technology import KIT, KitError  # noqa: E402

folder = Path(globals().get("output", "tests/cases"))
folder.mkdir(parents=True, exist_ok=True)
try:
    written = cases.write(folder, globals().get("kit", KIT))
except (KitError, ValueError) as error:
    print(f"write_cases: {error}", file=sys.stderr)
    sys.exit(1)
print(f"wrote {len(written)} files of {len(cases.CASES)} cases into {folder}")
