import os
import subprocess
from pathlib import Path

from cavlet.technology import LAYERS

# One thread for the bridge model's solves, as for every simulation. numpy reads
# these when it is first imported, which is after this file.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]


def run_klayout(arguments, scratch):
    """KLayout in batch mode with the kit's PCells, returning what it printed.

    The kit writes its preprocessed PCell modules into TMPDIR and deletes them,
    so each run gets the scratch folder as its own.
    """
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                       TMPDIR=str(scratch))
    done = subprocess.run(["klayout", "-zz", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return done.stdout


def build_cell(name, folder):
    """One cell drawn by the layout build into folder, with what the build printed."""
    output = folder / f"{name}.gds"
    printed = run_klayout(["-rd", f"cell={name}", "-rd", f"output={output}", "-r", str(ROOT / "scripts/build_layout.py")],
                          folder)
    return output, printed


def labels(layout, cell):
    """The texts on label layers of one cell, each with its metal and place."""
    found = {}
    for name, (number, datatype) in LAYERS.items():
        if name.endswith(".label"):
            for shape in cell.shapes(layout.layer(number, datatype)).each():
                if shape.is_text():
                    found.setdefault(shape.text_string, []).append((name[:-len(".label")], shape.dtext.x, shape.dtext.y))
    return found
