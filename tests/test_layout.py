"""Layout builds side by side"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUNDS = 3


def copy_scripts(where):
    shutil.copytree(ROOT / "layout", where / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    return where / "layout" / "ctle.py"


def test_two_builds_at_once(tmp_path):
    # Share one temporary folder, as two fault builds on one machine do
    shared = tmp_path / "tmp"
    shared.mkdir()
    env = dict(os.environ, TMPDIR=str(shared))
    scripts = [copy_scripts(tmp_path / name) for name in ("first", "second")]

    for round_number in range(ROUNDS):
        print(f"round {round_number + 1} of {ROUNDS}: two ctle builds at once", flush=True)
        runs = [subprocess.Popen([sys.executable, str(script)], env=env, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True) for script in scripts]
        for script, run in zip(scripts, runs):
            output, _ = run.communicate(timeout=600)
            assert run.returncode == 0, f"{script} failed:\n{output}"
            gds = script.parent.parent / "build" / "layout" / "ctle.gds"
            assert gds.is_file() and gds.stat().st_size > 0
            gds.unlink()


def test_build_beside_a_loading_library(tmp_path):
    # Hold the kit's fixed scratch name in the shared folder, as a library loading elsewhere does
    shared = tmp_path / "tmp"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    script = copy_scripts(tmp_path / "only")
    run = subprocess.run([sys.executable, str(script)], env=dict(os.environ, TMPDIR=str(shared)),
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (shared / "via_stack_code_pre.py").is_dir()
