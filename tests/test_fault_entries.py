# ------------------------------------------------------------------------------------------------
# tests/test_fault_entries.py
# Each kit's fault entries fail for that kit alone
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

CONFIGS = {"ihp-sg13g2": "signoff/primitives_ihp.toml", "sky130": "signoff/primitives_sky130.toml"}
OTHER   = {"ihp-sg13g2": "sky130", "sky130": "ihp-sg13g2"}
PROBES  = {"ihp-sg13g2": "sg13g2", "sky130": "sky130"}

# entry -> the probe that blinds the layout check to that entry's finding on one kit
BLINDS = {"no_guard_ring": "probe_no_ring_check", "no_deep_nwell_layout_check": "probe_no_well_check"}

# what a copy needs to build one cell and check it
COPIED = ("Makefile", "pyproject.toml", "src", "signoff", "tests/faults")


def entries(kit_name: str) -> dict:
    with open(os.path.join(ROOT, CONFIGS[kit_name]), "rb") as f:
        return {e["name"]: e for e in tomllib.load(f)["fault"]}


def copy(tmp_path) -> str:
    root = tmp_path / "project"
    for name in COPIED:
        source = os.path.join(ROOT, name)
        if os.path.isdir(source):
            shutil.copytree(source, root / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            os.makedirs(root / os.path.dirname(name), exist_ok=True)
            shutil.copy2(source, root / name)
    os.symlink(os.path.join(ROOT, ".venv"), root / ".venv")
    return str(root)


def patch(root: str, name: str):
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", os.path.join(ROOT, "tests/faults", name)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def run(root: str, command: str):
    environment = dict(os.environ, PYTHONPATH=os.path.join(root, "src"))
    done = subprocess.run(["bash", "-c", command], cwd=root, capture_output=True, text=True, env=environment, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_layout_check_entries_name_their_own_kit_alone():
    own = {"ihp-sg13g2": "make build/check/", "sky130": "make build/sky130/check/"}
    for kit_name in CONFIGS:
        for name in BLINDS:
            command = entries(kit_name)[name]["command"]
            assert command.startswith(own[kit_name]) and " " not in command[len("make "):], command


@pytest.mark.parametrize("entry", list(BLINDS))
@pytest.mark.parametrize("kit_name", list(CONFIGS))
def test_a_blind_kit_misses_its_fault_while_the_other_catches_it(tmp_path, kit_name, entry):
    ours, theirs = entries(kit_name)[entry], entries(OTHER[kit_name])[entry]
    root = copy(tmp_path)
    patch(root, ours["patch"].removeprefix("tests/faults/"))
    patch(root, f"{BLINDS[entry]}_{PROBES[kit_name]}.patch")

    code, out = run(root, ours["command"])
    assert code == 0 and ours["says"] not in out, out

    code, out = run(root, theirs["command"])
    assert code != 0 and theirs["says"] in out, out


def test_a_patched_pair_rebuilds_the_stack_that_holds_it():
    # a fault on a primitive reaches every larger cell drawn from it
    for target in ("build/gds/reuse_stack.gds", "build/check/reuse_stack.txt", "build/sky130/check/reuse_stack.txt"):
        done = subprocess.run(["make", "-n", "-W", "src/prism_tile/primitives/xbody_pair.py", target], cwd=ROOT,
                              capture_output=True, text=True)
        kit_flag = "--kit sky130" if "sky130" in target else "--kit ihp-sg13g2"
        assert done.returncode == 0 and f"build reuse_stack {kit_flag}" in done.stdout, done.stdout + done.stderr
