import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from plot_ui_widths import WidthsError, read_widths  # noqa: E402


def figures(before, after):
    lines = [f"ui_w{k}_uncorrected_ps = {w}" for k, w in enumerate(before)]
    lines += [f"ui_w{k}_ps = {w}" for k, w in enumerate(after)]
    return "cpu_s = 12.0\n" + "\n".join(lines) + "\n"


def test_widths_keep_slot_order_and_kind(tmp_path):
    path = tmp_path / "run.out"
    path.write_text(figures([52.2, 39.4, 28.8, 39.5], [40.0, 39.7, 40.5, 39.8]))
    before, after = read_widths(path)
    assert before == [52.2, 39.4, 28.8, 39.5]
    assert after == [40.0, 39.7, 40.5, 39.8]


def test_missing_width_fails(tmp_path):
    path = tmp_path / "run.out"
    path.write_text(figures([40.0, 40.0, 40.0], [40.0, 40.0, 40.0, 40.0]))
    with pytest.raises(WidthsError):
        read_widths(path)


@pytest.mark.parametrize("text", ["ui_w0_ps = forty\n", figures([40.0] * 4, [40.0, 40.0, 80.0, 40.0])])
def test_garbled_or_absurd_width_fails(tmp_path, text):
    path = tmp_path / "run.out"
    path.write_text(text)
    with pytest.raises(WidthsError):
        read_widths(path)
