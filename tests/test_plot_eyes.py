import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402
from plot_eyes import EyePlotError, main, read_eye  # noqa: E402

VDD = spice.CORNERS["slow"]["vdd"]
UI = lane.UI
STEP = 2e-12
EDGE = 10e-12
FIRST_FALL = 0.5e-9
LATENCY_UI = 30


def nrz(time, bits, start, high, low):
    """Bit i from start + i UI, each edge a linear ramp of EDGE."""
    position = (time - start) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    levels = np.where(bits == 1, high, low)
    now = levels[index]
    before = levels[np.clip(index - 1, 0, len(bits) - 1)]
    ramp = np.clip((position - np.floor(position)) * UI / EDGE, 0, 1)
    value = before + (now - before) * ramp
    return np.where(position < 0, low, value)


def write_run(folder, amplitude, wirescale, vdd=VDD):
    """A lane run folder whose far end carries the sent PRBS7 at +-amplitude, so its eye is 2 amplitude."""
    folder.mkdir(parents=True, exist_ok=True)
    stop = lane.lane_stop(lane.drift_periods(wirescale))
    time = np.arange(0, stop + STEP / 2, STEP)
    word_period = 16 * UI
    words = int((stop - FIRST_FALL) / word_period) + 1
    bits = lanemeas.prbs7(16 * words)

    columns = {}
    phase = np.mod(time - FIRST_FALL, word_period)
    columns["ckdiv4"] = np.where(phase < word_period / 2, 0.0, vdd)
    word = np.floor((time - FIRST_FALL + word_period / 2) / word_period).astype(int)
    for k in range(16):
        pin = bits[np.clip(word, 0, words - 1) * 16 + k] * vdd
        columns[f"d{k}"] = np.where(word < 0, 0.0, pin)
    far_start = FIRST_FALL + LATENCY_UI * UI + 13e-12
    columns["rxdiff"] = nrz(time, bits, far_start, amplitude, -amplitude)
    pad = nrz(time, bits, FIRST_FALL + 2 * UI, 0.05, -0.05)
    columns["txp"] = vdd - 0.1 + pad
    columns["txn"] = vdd - 0.1 - pad
    for k, name in enumerate(lane.PHASES):
        columns[name] = np.where(np.mod(time - k * UI, 4 * UI) < 2 * UI, vdd, 0.0)
    for group, _, _ in lane.GROUPS:
        columns[f"i_{group}"] = np.full_like(time, -1e-3)

    # vectors that the plot does not read (monitor outputs and the like) stay at zero
    table = np.column_stack([array for name in lane.saved_vectors()
                             for array in (time, columns.get(name, np.zeros_like(time)))])
    np.savetxt(folder / "lane.dat", table, fmt="%.6e")
    (folder / "corner.spice").write_text(f"* slow\n.param vdd={vdd}\n.param rfactor=1.2\n"
                                         f".param cfactor=1.2\n.param wirescale={wirescale}\n")
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("eyes")
    return write_run(base / "single", 0.020, 1), write_run(base / "doubled", 0.012, 2)


def test_eye_height_and_centre_follow_the_far_end(runs):
    single, doubled = (read_eye(folder, "slow") for folder in runs)
    assert single["wirescale"] == 1 and doubled["wirescale"] == 2
    assert single["figures"]["eye_height_mv"] == pytest.approx(40.0, rel=0.02)
    assert doubled["figures"]["eye_height_mv"] == pytest.approx(24.0, rel=0.02)
    assert single["figures"]["errors"] == 0
    assert single["figures"]["settle_periods"] == 1 and doubled["figures"]["settle_periods"] == 4
    assert doubled["figures"]["bits"] >= 635

    # at the sampling instant every trace sits on its flat level
    middle = single["traces"][:, single["traces"].shape[1] // 2]
    assert np.abs(middle) == pytest.approx(np.full(middle.size, 0.020), rel=0.02)


def test_sign_off_folder_layout_is_found(runs, tmp_path):
    outer = tmp_path / "point"
    (outer / "train_lane").mkdir(parents=True)
    for name in ("lane.dat", "corner.spice"):
        (outer / "train_lane" / name).write_bytes((runs[0] / name).read_bytes())
    assert read_eye(outer, "slow")["wirescale"] == 1


def test_plot_is_written_small(runs, tmp_path, monkeypatch):
    out = tmp_path / "eye.png"
    monkeypatch.setattr(sys, "argv", ["plot_eyes.py", str(runs[0]), str(runs[1]), "--out", str(out)])
    assert main() == 0
    assert 1000 < out.stat().st_size < 100_000


def test_runs_in_the_wrong_order_fail(runs, tmp_path, monkeypatch):
    out = tmp_path / "eye.png"
    monkeypatch.setattr(sys, "argv", ["plot_eyes.py", str(runs[1]), str(runs[0]), "--out", str(out)])
    with pytest.raises(EyePlotError):
        main()
    assert not out.exists()


def test_missing_run_fails(tmp_path):
    with pytest.raises(EyePlotError):
        read_eye(tmp_path, "slow")


def test_garbled_data_fails(runs, tmp_path):
    folder = tmp_path / "cut"
    folder.mkdir()
    (folder / "corner.spice").write_bytes((runs[0] / "corner.spice").read_bytes())
    rows = (runs[0] / "lane.dat").read_text().splitlines()
    (folder / "lane.dat").write_text("\n".join(" ".join(row.split()[:-2]) for row in rows) + "\n")
    with pytest.raises(spice.SimError):
        read_eye(folder, "slow")


@pytest.mark.parametrize("header", [".param vdd=0.665\n", ".param vdd=0.70\n.param wirescale=2\n", None])
def test_wrong_or_missing_corner_header_fails(runs, tmp_path, header):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "lane.dat").symlink_to(runs[0] / "lane.dat")
    if header is not None:
        (folder / "corner.spice").write_text(header)
    with pytest.raises(EyePlotError):
        read_eye(folder, "slow")
