# Lock plot tests

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def square(time, delay, period=20e-9, edge=100e-12):
    """A 0 to 1.8 V square wave whose rising edges cross 0.9 V at delay plus whole periods."""
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return 1.8 * (rising - falling)


def closed_table(path, fb_delay):
    time = np.arange(0, 40 * 20e-9, 10e-12)
    columns = [time, square(time, 5e-9), square(time, 5e-9 + fb_delay), np.full_like(time, 1.05),
               (time > 10e-9) * 1.8]
    np.savetxt(path, np.column_stack(columns), header="time ref fb vctrl pump_en", comments="", fmt="%.9e")


def plot(table, png):
    return subprocess.run([sys.executable, "-m", "lowrail.lock_plot", str(table), str(png), "--ref", "ref", "--fb", "fb",
                           "--vctrl", "vctrl", "--enable", "pump_en", "--level", "0.9"],
                          cwd=ROOT, capture_output=True, text=True)


def test_late_fb_reads_a_positive_error_and_draws_the_plot(tmp_path):
    closed_table(tmp_path / "closed.txt", 30e-12)
    done = plot(tmp_path / "closed.txt", tmp_path / "lock.png")
    assert done.returncode == 0, done.stderr
    assert "error 30.0 ps, wander 0.0 ps, mean 30.0 ps" in done.stdout
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_early_fb_reads_a_negative_mean(tmp_path):
    closed_table(tmp_path / "closed.txt", -60e-12)
    done = plot(tmp_path / "closed.txt", tmp_path / "lock.png")
    assert done.returncode == 0, done.stderr
    assert "mean -60.0 ps" in done.stdout


def test_a_table_without_fb_fails(tmp_path):
    (tmp_path / "closed.txt").write_text("time ref vctrl pump_en\n0 0 1.05 0\n1e-9 1.8 1.05 0\n")
    done = plot(tmp_path / "closed.txt", tmp_path / "lock.png")
    assert done.returncode != 0
    assert not (tmp_path / "lock.png").exists()
