import functools
import json
import pathlib
import subprocess

import pytest

from rectifier import read_params

ROOT = pathlib.Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def params():
    return read_params(ROOT / "device" / "params" / "nfet_01v8_lvt_tt.tcl")


@pytest.fixture(scope="session")
def nvt_params():
    return read_params(ROOT / "device" / "params" / "nfet_03v3_nvt_tt.tcl")


@functools.lru_cache(maxsize=None)
def run_solve(pav, rl, form, device="nfet_01v8_lvt", length="0.15e-6", params=None):
    table = ["-params", params] if params else ["-corner", "tt"]
    command = ["tclsh", str(ROOT / "bin" / "copump"), "solve",
               "-device", device, *table,
               "-pav", repr(pav), "-rl", repr(rl), "-n", "8",
               "-w", "10e-6", "-l", length, "-form", form, "-json"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"copump solve {device} {pav} dBm {rl} ohm {form}: {done.stderr.strip()}"
    return json.loads(done.stdout)


@pytest.fixture(scope="session")
def solve_tool():
    return run_solve
