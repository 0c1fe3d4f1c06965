import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# the kit's PCell library imports pya, which the pip module serves as klayout.db
KIT_LIBRARY = """
import sys
import klayout.db
from protrace import tech
sys.modules["pya"] = klayout.db
python = tech.klayout_path() / "python"
sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib
"""


def run(script, scratch, cwd=ROOT):
    """a python run with the kit's PCell library loaded; the library writes its preprocessed
    modules under fixed names in the temporary folder, so each run gets a folder of its own"""
    scratch = Path(scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(scratch))
    return subprocess.run(
        [sys.executable, "-c", KIT_LIBRARY + script], cwd=cwd, env=environment,
        capture_output=True, text=True, timeout=120,
    )
