import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASH = shutil.which("bash")


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "benches", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def run(copy, environment=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(copy / "run"), **(environment or {})}
    return subprocess.run([BASH, "benches/sequencer.sh"], cwd=copy, env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_design_prints_two_zero_figures(tmp_path):
    result = run(project_copy(tmp_path))
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_one_flop_synchroniser_fails_the_bench(tmp_path):
    copy = project_copy(tmp_path)
    patch = copy / "tests/faults/sequencer_one_flop_synchroniser.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    values = figures(run(copy))
    assert int(values["failures"]) > 0
    assert values["unknown_outputs"] == "0"


def test_floor_one_clock_short_fails_the_bench(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl/ravdrive_seq.sv", "parameter int FLOOR = 12", "parameter int FLOOR = 11")
    assert int(figures(run(copy))["failures"]) > 0


def test_swapped_wrapper_outputs_fail_the_bench(tmp_path):
    copy = project_copy(tmp_path)
    wrapper = copy / "rtl/ravdrive_seq_cosim.sv"
    edit(wrapper, ".precharge(outputs[1])", ".precharge(outputs[9])")
    edit(wrapper, ".ready(outputs[2])", ".ready(outputs[1])")
    edit(wrapper, "outputs[9]", "outputs[2]")
    assert int(figures(run(copy))["failures"]) > 0


def test_ready_without_reset_counts_unknown_outputs(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl/ravdrive_seq.sv", "            ready <= 1'b0;\n", "")
    assert int(figures(run(copy))["unknown_outputs"]) > 0


def test_registers_with_initial_values_stop_the_reset_test(tmp_path):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl/ravdrive_seq.sv"
    edit(rtl, "    logic       released;", "    logic       released = 1'b0;")
    edit(rtl, "    output logic       ready\n", "    output logic       ready = 1'b0\n")
    result = run(copy)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = project_copy(tmp_path)
    edit(copy / "rtl/ravdrive_seq.sv", "endmodule", "")
    assert run(copy).returncode != 0


def test_missing_icarus_fails(tmp_path):
    copy = project_copy(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run(copy, {"PATH": str(empty)})
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    copy = project_copy(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([BASH, "benches/sequencer.sh"], cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
