import re
import subprocess

import numpy as np
import pytest

N = 8
PAV = -10
RL = 1e6
# the table prints levels to 0.1 mV and Va to five digits
PRINTED = 2e-4


def ideal_amplitudes():
    # VSS, n1 to n(N-1) and OUT: odd nodes follow RF, even nodes and OUT stay at ac ground
    amplitudes = np.array([k % 2 for k in range(N + 1)], dtype=float)
    amplitudes[N] = 0.0
    return amplitudes


def printed_table(root):
    command = ["tclsh", str(root / "bin" / "copump"), "solve", "-device", "nfet_01v8_lvt", "-corner", "tt",
               "-pav", repr(PAV), "-rl", repr(RL), "-n", str(N), "-w", "10e-6", "-l", "0.15e-6"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, f"copump solve {PAV} dBm: {done.stderr.strip()}"
    va = float(re.search(r"^Va +(\S+) +V ", done.stdout, re.MULTILINE).group(1))
    lines = done.stdout.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("node "))
    headings = lines[start].split()
    rows = [dict(zip(headings, line.split())) for line in lines[start + 2:start + 2 + N]]
    return va, rows


# device 4 has its drain on n3, which follows RF, and its source on n4, which stays at VSS
def test_reverse_by_hand(root):
    va, rows = printed_table(root)
    below = float(rows[2]["level_V"])
    level = float(rows[3]["level_V"])
    hand = level - below + abs(0.0 - 1.0) * va
    assert float(rows[3]["vds_reverse_V"]) == pytest.approx(hand, abs=PRINTED)


def test_every_device_from_the_levels(solve_tool):
    reported = solve_tool(PAV, RL, "stage")
    va = reported["va"]
    levels = np.concatenate(([0.0], reported["nodes"]))
    swing = ideal_amplitudes() * va
    drain, source = levels[:-1], levels[1:]
    across = np.abs(swing[:-1] - swing[1:])
    forward = np.maximum(drain - source + across, 0.0)
    reverse = np.maximum(source - drain + across, 0.0)
    assert reported["vds_forward"] == pytest.approx(forward, rel=1e-12, abs=1e-12)
    assert reported["vds_reverse"] == pytest.approx(reverse, rel=1e-12, abs=1e-12)
    assert reported["vgb_peaks"] == pytest.approx(np.abs(drain) + swing[:-1], rel=1e-12, abs=1e-12)
    assert reported["vsb_peaks"] == pytest.approx(np.abs(source) + swing[1:], rel=1e-12, abs=1e-12)
    assert reported["rated_max"] == pytest.approx(max(forward.max(), reverse.max()), rel=1e-12)
    assert reported["over_rating"] == int(reported["rated_max"] > 1.8)
