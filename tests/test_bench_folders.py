import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

TREE_PARTS = ("benches", "circuits", "channel", "model", "rtl")


def spin(count):
    total = 0
    for n in range(count):
        total += n
    return total


# CPU SECONDS

def test_cpu_seconds_count_the_process_itself():
    import time
    before, clock = spice.cpu_seconds(), time.process_time()
    spin(3_000_000)
    own = time.process_time() - clock
    assert own > 0.02
    assert spice.cpu_seconds() - before == pytest.approx(own, rel=0.2, abs=0.02)


def test_cpu_seconds_count_a_child_once_waited_for():
    before = spice.cpu_seconds()
    proc = subprocess.run([sys.executable, "-c", "import time\ntotal = 0\nfor n in range(6_000_000): total += n\n"
                           "print(time.process_time())"], check=True, stdout=subprocess.PIPE, text=True)
    child = float(proc.stdout)
    assert child > 0.1
    assert spice.cpu_seconds() - before == pytest.approx(child, rel=0.2, abs=0.05)


# RUN FOLDERS

def files(folder):
    return {path.relative_to(folder): (path.stat().st_size, path.stat().st_mtime_ns)
            for path in Path(folder).rglob("*") if path.is_file()}


def test_run_folder_follows_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    folder = spice.run_dir("train_monitor")
    assert folder == tmp_path / "train_monitor" and (folder / ".spiceinit").is_file()


def test_characterisation_writes_only_in_its_run_folder(tmp_path):
    """A copy of the sources runs the monitor's operating points and one decided code, the model's
    build and its parameter file, with SIGNOFF_DIR and TMPDIR of their own. It simulates (about
    5 CPU s), since a stand-in would not show where ngspice and iverilog put their files. The copy
    keeps the other work on the tree out of the comparison."""
    tree = tmp_path / "tree"
    for part in TREE_PARTS:
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    run, scratch = tmp_path / "run", tmp_path / "tmp"
    scratch.mkdir()
    before = files(tree)
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(tree / 'benches')!r})
        import monitor, spice, train
        characterisation = monitor.Characterisation(spice.run_dir("train_monitor"))
        characterisation.statics([64])
        characterisation.decide([64])
        folder = spice.run_dir("train_model")
        train.build_model(folder)
        print(characterisation.levels[64])
        """)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_CORNER="typical", TMPDIR=str(scratch), PYTHONDONTWRITEBYTECODE="1")
    proc = subprocess.run([sys.executable, "-c", script], env=env, cwd=tree, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:]
    assert abs(float(proc.stdout.split()[-1])) < 20
    assert files(tree) == before
    assert not list(scratch.iterdir())
    written = files(run)
    assert any(name.suffix == ".log" for name in written) and Path("train_model/llavo_model.vvp") in written


def test_no_bench_keeps_a_cache():
    for path in sorted((ROOT / "benches").glob("*.py")):
        text = path.read_text()
        for word in ("pickle", "fcntl", "train-cache", "shelve", "lru_cache"):
            assert word not in text, f"{path.name} uses {word}"
    assert not (ROOT / "benches" / "shared.py").exists()


@pytest.mark.parametrize("name", ["train", "monitor", "replay", "scanmodel", "eyemodel", "detectors", "driver",
                                  "logic", "crossings", "lane"])
def test_benches_count_cpu_through_spice(name):
    text = (ROOT / "benches" / f"{name}.py").read_text()
    assert "RUSAGE_CHILDREN" not in text
