# ==============================================================================
# test_bench_times.py   CPU records of the sign-off runs
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_times  # noqa: E402


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_record_of_a_failed_run_still_reads(tmp_path):
    path = write(tmp_path / "signoff-docmixfe.cpu",
                 "Command exited with non-zero status 1\nuser_s = 7200.5\nsystem_s = 30.25\nwall_s = 2400\n")
    assert bench_times.cpu_record(path) == {"user_s": 7200.5, "system_s": 30.25, "wall_s": 2400.0}


def test_record_without_its_system_time_fails(tmp_path):
    path = write(tmp_path / "signoff-docmixfe.cpu", "user_s = 7200.5\nwall_s = 2400\n")
    with pytest.raises(SystemExit, match="system_s"):
        bench_times.cpu_record(path)


def test_record_with_an_unparsed_line_fails(tmp_path):
    path = write(tmp_path / "signoff-docmixfe.cpu",
                 "user_s = 7200.5\nCommand terminated by signal 9\nsystem_s = 30\nwall_s = 2400\n")
    with pytest.raises(SystemExit, match="unparsed line"):
        bench_times.cpu_record(path)
    garbled = write(tmp_path / "signoff-crossing.cpu", "user_s = 7200.5\nsystem_s = ?\nwall_s = 2400\n")
    with pytest.raises(SystemExit, match="unparsed line"):
        bench_times.cpu_record(garbled)


def test_totals_add_every_record(tmp_path, capsys):
    run = tmp_path / "spec" / "conv" / "tt_frf_2.0e9"
    run.mkdir(parents=True)
    write(run / "run.sp", "deck\n")
    write(run / "run.log", "log\n")
    first = write(tmp_path / "signoff-docmixfe.cpu", "user_s = 6000\nsystem_s = 60\nwall_s = 3000\n")
    second = write(tmp_path / "signoff-mixer_core.cpu", "user_s = 540\nsystem_s = 0\nwall_s = 600\n")
    sys.argv = ["bench_times.py", str(tmp_path / "spec"), first, second]
    bench_times.main()
    text = capsys.readouterr().out
    assert "| docmixfe | 101.0 | 50.0 |" in text
    assert "| mixer_core | 9.0 | 10.0 |" in text
    assert "| all | 110.0 | |" in text
    sys.argv = ["bench_times.py", str(tmp_path / "spec"), str(tmp_path / "signoff-none.cpu")]
    with pytest.raises(SystemExit, match="no CPU record"):
        bench_times.main()
