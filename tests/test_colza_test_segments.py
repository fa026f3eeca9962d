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


def test_segments_share_the_sink_level():
    block = typed("segments")
    fingers = [int(line.split("ng=")[1].split()[0]) for line in block.splitlines() if " vout segment" in line]
    assert sum(fingers) == 200
    for k, count in enumerate(fingers):
        assert f"xsegment{k}_sense_resistor segment{k}_source vss vss rppd w={count // 2}u " in block
        assert f"w={24 * count}u l=1u ng={count} " in block


def test_each_segment_has_its_own_rise_and_fall():
    block = typed("segments")
    for k in range(5):
        assert f"xsegment{k}_rise_switch segment{k}_rise fire{k}_vin_n segment{k}_ref" in block
        assert f"xsegment{k}_fall_switch segment{k}_fall fire{k}_vin_n vss vss sg13_hv_nmos" in block
        assert f"xsegment{k}_fall_resistor segment{k}_gate segment{k}_fall " in block
