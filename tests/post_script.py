# ============================================================================
# post_script.py   a bench's post script run on a made-up run folder
# ============================================================================

import os
import subprocess
import sys


def run_post(script, folder):
    """Exit code, the 'name = number' figures and the whole output."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(script)], env=environment,
                            capture_output=True, text=True)
    printed = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return result.returncode, printed, result.stdout


def run_figures_only(script, folder):
    """As run_post, for a script that prints nothing but figures."""
    code, printed, text = run_post(script, folder)
    assert len(printed) == len(text.splitlines()), text
    return code, printed
