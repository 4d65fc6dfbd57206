import os
import subprocess
import sys

from script_output import figures

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "restart.py")
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import restart  # noqa: E402

PERIOD = 50e-9


def write_waves(path, held, swap=False, columns="time v(clk) v(voutp) v(voutn)"):
    """A clock at rest high until 20 ns, then 20 MHz, and held outputs that step at each
    falling edge to the next value of held; the rising edge at 45 ns ends the first hold."""
    lines = [columns]
    step = 0.5e-9
    for index in range(int(330e-9 / step)):
        t = index * step
        if t < 20e-9:
            clock = 1.2
        else:
            clock = 0.0 if ((t - 20e-9) % PERIOD) < 25e-9 else 1.2
        hold = min(int(max(t - 20e-9, 0) // PERIOD), len(held) - 1)
        dm = held[hold]
        p, n = 0.6 + dm / 2, 0.6 - dm / 2
        if swap:
            p, n = n, p
        lines.append(f"{t:.6e} {clock} {p:.9f} {n:.9f}")
    path.write_text("\n".join(lines) + "\n")


def run(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


def test_first_hold_against_the_last(tmp_path):
    write_waves(tmp_path / "w.txt", [0.1372, 0.3598, 0.3979, 0.3999, 0.40005, 0.4])
    result = run(tmp_path, "w.txt")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert abs(found["restart_error_mv"] - 262.8) < 0.01
    assert found["restart_valid_hold"] == 4


def test_sign_of_the_output_does_not_matter(tmp_path):
    write_waves(tmp_path / "w.txt", [0.3996, 0.4, 0.4, 0.4, 0.4, 0.4], swap=True)
    found = figures(run(tmp_path, "w.txt").stdout)
    assert abs(found["restart_error_mv"] - 0.4) < 0.001
    assert found["restart_valid_hold"] == 2


def test_valid_from_the_first_hold():
    assert restart.first_valid([0.1, 0.2, 0.0]) == 1
    # a late miss counts, whichever order the errors come in
    assert restart.first_valid([0.1, 0.5, 0.0]) == 3
    assert restart.first_valid([0.5, 0.1, 0.0]) == 2
    assert restart.first_valid([0.0, 0.0, 0.5]) == 4


def test_too_few_holds_fail(tmp_path):
    write_waves(tmp_path / "w.txt", [0.4] * 6)
    text = (tmp_path / "w.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(text[:400]) + "\n")
    result = run(tmp_path, "short.txt")
    assert result.returncode != 0
    assert "fewer than" in result.stderr


def test_missing_column_fails(tmp_path):
    write_waves(tmp_path / "w.txt", [0.4] * 6, columns="time v(clock) v(voutp) v(voutn)")
    result = run(tmp_path, "w.txt")
    assert result.returncode != 0
    assert "v(clk)" in result.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path, "none.txt").returncode != 0
    (tmp_path / "bad.txt").write_text("time v(clk) v(voutp) v(voutn)\n0 0 0.6 zero\n")
    assert run(tmp_path, "bad.txt").returncode != 0
