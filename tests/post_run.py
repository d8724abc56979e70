# ------------------------------------------------------------------------------------------------
# post_run.py  runs a bench's post script on files in a run folder
# ------------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, files):
    """Write files ({name: text}) into a fresh run folder and run script there as signoff does.
    Returns (exit code, stdout)."""
    with tempfile.TemporaryDirectory() as folder:
        for name, text in files.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run([sys.executable, script], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
    return result.returncode, result.stdout


def figure(stdout, name):
    """Value of the one figure a post script prints, which must be name."""
    printed, value = stdout.strip().split(" = ")
    assert printed == name, printed
    return float(value)
