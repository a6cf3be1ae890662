"""The drawing's import of the kit's PCell library, several at once.

signoff builds a fault's drawing while another drawing may be importing the library, and the
library writes its preprocessed modules under fixed names in the temporary folder.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

IMPORT = "import sys; sys.path.insert(0, 'layout'); import sense_core; sense_core._klayout_library()"


def test_pcell_library_imports_at_once():
    runs = [subprocess.Popen([sys.executable, "-c", IMPORT], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for _ in range(6)]
    results = [(run.wait(timeout=300), run.stdout.read()) for run in runs]
    failed = [output for code, output in results if code != 0]
    assert not failed, failed[0]
