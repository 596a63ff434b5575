import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = [
    (["spice/wk_ladder.py"], "spice/wk_ladder.spice"),
]


@pytest.mark.parametrize("command, output", GENERATED, ids=[output for _, output in GENERATED])
def test_committed_file_equals_its_generator(command, output):
    typed = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / output).read_text(), f"{output} differs from what {command[0]} types out"
