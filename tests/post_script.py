"""A measurement's post script run on a folder, as signoff runs it."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(module, folder, table, content):
    """Write content (or nothing, for None) as the table in folder and run the module there."""
    if content is not None:
        (folder / table).write_text(content)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)
