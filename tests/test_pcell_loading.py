# ------------------------------------------------------------------------------------------------
# tests/test_pcell_loading.py
# The kit's PCells load in parallel processes
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys

from conftest import ROOT

LOAD = "from prism_tile.kits import kit; kit('ihp-sg13g2').pcell_lib(); print('loaded')"


def test_eight_loads_at_once():
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "src"))
    procs = [subprocess.Popen([sys.executable, "-c", LOAD], env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(8)]
    results = [p.communicate(timeout=120) + (p.returncode,) for p in procs]
    failed = [err[-300:] for out, err, rc in results if rc != 0 or "loaded" not in out]
    assert not failed, failed


def test_a_load_gives_no_warning():
    # the kit's loader reads the process chain with psutil, and warns on every load without it
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "src"))
    p = subprocess.run([sys.executable, "-c", LOAD], env=env, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and "loaded" in p.stdout
    assert "Warning" not in p.stdout + p.stderr, p.stdout + p.stderr
