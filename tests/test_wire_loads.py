"""Tests of the estimated wire loads."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wire_loads  # noqa: E402

BLOCK = """* Small block
.subckt small VDD VSS a out
XM1 out a VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 out a VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1 out mid VSS rppd w=1u l=10u
XC1 mid VSS cap_cmim w=5u l=5u
.ends
"""


def test_block_counts_terminals():
    text = wire_loads.expected_text(BLOCK, drawn=set(), top=False)
    section = text[text.index(wire_loads.HEADER):].splitlines()
    # out: two drains and a resistor end; a: two gates; mid: a resistor end and a plate
    assert section[1:4] == ["cw_out out VSS 3.9f", "cw_a a VSS 2.6f", "cw_mid mid VSS 2.6f"]
    assert section[4] == ".ends"


def test_rewrite_is_stable():
    once = wire_loads.expected_text(BLOCK, drawn=set(), top=False)
    assert wire_loads.expected_text(once, drawn=set(), top=False) == once


def test_drawn_block_carries_none():
    text = wire_loads.expected_text(BLOCK, drawn={"small"}, top=False)
    assert "cw_" not in text and text.rstrip().endswith(".ends")


def test_top_routes_join_two_blocks():
    top = """* Top
.subckt top VDD VSS in out
XA VDD VSS in x small
XB VDD VSS x out small
.ends top
"""
    text = wire_loads.expected_text(top, drawn=set(), top=True)
    assert "cw_x x VSS 10.0f" in text
    assert "cw_in " not in text and "cw_out " not in text


def test_garbled_file_fails():
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.expected_text("* no subcircuit here\nXM1 a b c\n", drawn=set(), top=False)
    with pytest.raises(wire_loads.WireLoadError):
        wire_loads.expected_text(BLOCK.replace("XC1 mid VSS cap_cmim", "XC1"), drawn=set(), top=False)


def test_stale_file_is_reported(tmp_path):
    path = tmp_path / "small.sp"
    path.write_text(BLOCK)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_loads.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "differs from the rule" in result.stdout


def test_project_blocks_follow_the_rule():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_loads.py")],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
