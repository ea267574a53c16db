import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402
from spice import SimError, read_wrdata  # noqa: E402


def write_pairs(path, time, *columns):
    rows = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, rows, fmt="% .8e")
    return path


def test_read_wrdata_splits_time_value_pairs(tmp_path):
    time = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
    first = np.array([0.1, -0.2, 0.3, -0.4])
    second = np.array([5e-3, 6e-3, 7e-3, 8e-3])
    data = read_wrdata(write_pairs(tmp_path / "out.txt", time, first, second), ["v", "idd"])

    assert sorted(data) == ["idd", "time", "v"]
    assert np.array_equal(data["time"], time)
    assert np.array_equal(data["v"], first)
    assert np.array_equal(data["idd"], second)


def test_read_wrdata_refuses_a_wrong_column_count(tmp_path):
    time = np.linspace(0, 1e-11, 5)
    path = write_pairs(tmp_path / "out.txt", time, np.ones(5), np.zeros(5))
    with pytest.raises(SimError):
        read_wrdata(path, ["v"])
    with pytest.raises(SimError):
        read_wrdata(path, ["v", "idd", "ck"])


def test_read_wrdata_refuses_an_empty_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("")
    with pytest.warns(UserWarning), pytest.raises(SimError):
        read_wrdata(path, ["v"])


def test_run_times_out(tmp_path):
    deck = "* endless\nV1 a 0 1\nR1 a 0 1k\n.control\nshell sleep 30\n.endc\n.end\n"
    with pytest.raises(spice.SimError, match="no result"):
        spice.run(tmp_path, "endless.sp", deck, timeout=2)


def test_cosine_series_gives_mean_amplitude_and_phase():
    period = 160e-12
    t = np.arange(400) * period / 400
    values = 0.35 + 0.2 * np.cos(2 * np.pi * t / period - 0.5) + 0.05 * np.cos(2 * np.pi * 3 * t / period + 1.0)
    expression = spice.cosine_series(values, period, 4)
    assert expression.startswith("V=0.350000+0.200000*cos(3.926991e+10*time+-0.500000)")
    assert "0.050000*cos(1.178097e+11*time+1.000000)" in expression
    assert expression.count("cos(") == 4


def test_cosine_series_refuses_garbled_input():
    for values, period in (([0.1] * 5, 1e-12), ([0.1, float("nan")] * 10, 1e-12), ([0.1] * 20, 0.0),
                           ([[0.1] * 20], 1e-12)):
        with pytest.raises(ValueError):
            spice.cosine_series(values, period, 4)


def test_a_header_written_from_many_threads_is_always_whole(tmp_path):
    import threading
    texts = [f"* corner {k}\n" + "x" * 200_000 + "\n" for k in range(4)]
    path = tmp_path / "corner.spice"
    spice.write_whole(path, texts[0])
    seen, stop = [], threading.Event()

    def read():
        while not stop.is_set():
            seen.append(path.read_text())

    def write(text):
        for _ in range(30):
            spice.write_whole(path, text)

    reader = threading.Thread(target=read)
    reader.start()
    writers = [threading.Thread(target=write, args=(text,)) for text in texts]
    for w in writers:
        w.start()
    for w in writers:
        w.join()
    stop.set()
    reader.join()
    assert seen and all(text in texts for text in seen)
    assert [p.name for p in tmp_path.iterdir()] == ["corner.spice"]


def test_print_cpu_gives_one_parsable_line(capsys):
    spice.print_cpu()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "cpu_s" and float(value) > 0
