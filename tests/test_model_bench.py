import pytest

import model_bench


def test_a_clean_run_passes(tmp_path):
    print("running a command that ends cleanly")
    model_bench.run_all([("clean", ["sh", "-c", "echo done"])], tmp_path)
    assert (tmp_path / "clean.log").read_text() == "done\n"


@pytest.mark.parametrize("script", ["exit 1", "echo 'Error: timestep too small'", "echo 'FATAL: no record'"])
def test_a_failed_simulation_stops_the_bench(tmp_path, script):
    print(f"running a command that fails with {script!r}")
    with pytest.raises(SystemExit) as stop:
        model_bench.run_all([("clean", ["sh", "-c", "echo done"]), ("failed", ["sh", "-c", script])], tmp_path)
    assert stop.value.code == 1
