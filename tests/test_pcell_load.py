import os
import subprocess
import sys


def test_library_loads_beside_another_load(tmp_path):
    # Another load holds the kit's fixed temp name; ours must not need it.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    env = dict(os.environ, TMPDIR=str(tmp_path))
    code = "from zebrabias.devices import pcell_library; pcell_library(); print('loaded')"
    run = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    assert run.stdout.strip().endswith("loaded")
    assert sorted(os.listdir(tmp_path)) == ["bondpad_code_pre.py"]
