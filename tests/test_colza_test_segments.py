import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "cells", "colza_test_segments.py")


def typed(kind):
    result = subprocess.run([sys.executable, SCRIPT, kind], capture_output=True, text=True, check=True)
    return result.stdout.rstrip("\n")


def test_cell_holds_the_typed_groups():
    cell = open(os.path.join(ROOT, "cells", "colza_test.sp")).read()
    for kind in ("shifters", "segments"):
        assert typed(kind) in cell, kind


def test_five_of_each():
    assert typed("segments").count(" vout segment") == 5
    assert typed("shifters").count("_shift_pull_a ") == 5


def test_unknown_group_fails():
    result = subprocess.run([sys.executable, SCRIPT, "latches"], capture_output=True, text=True)
    assert result.returncode != 0
