import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/logic/inucap_logic_tb.sv"


def run_bench(tmp_path, logic):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(logic), str(BENCH)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def failures(log):
    found = re.findall(r"(?m)^failures = (\d+)$", log)
    assert len(found) == 1, f"the bench printed no single failure count:\n{log[-2000:]}"
    return int(found[0])


def mutant_failures(tmp_path, original, changed):
    source = (ROOT / "rtl/inucap_logic.sv").read_text()
    assert original in source
    copy = tmp_path / "inucap_logic.sv"
    copy.write_text(source.replace(original, changed))
    return failures(run_bench(tmp_path, copy))


def test_logic_bench_passes(tmp_path):
    log = run_bench(tmp_path, ROOT / "rtl/inucap_logic.sv")
    assert failures(log) == 0, log[-2000:]


def test_logic_bench_catches_an_early_integrator_reset(tmp_path):
    assert mutant_failures(tmp_path, "if (count == 7'(DECIDE + 1) && decide_frame) int_reset <= 1'b1;",
                           "if (count == 7'(DECIDE - 1) && decide_frame) int_reset <= 1'b1;") > 0


def test_logic_bench_catches_a_dropped_last_decision(tmp_path):
    assert mutant_failures(tmp_path, "result <= cmp_out ? result | trial : result;",
                           "result <= cmp_out && trial != 4'd1 ? result | trial : result;") > 0


def test_logic_bench_catches_a_decision_before_vint_settles(tmp_path):
    assert mutant_failures(tmp_path, "localparam int DECIDE = 5;", "localparam int DECIDE = 0;") > 0


def test_logic_bench_catches_a_dac_live_during_reset(tmp_path):
    assert mutant_failures(tmp_path, "wire dac_live = frame >= 4'(VA_RELEASE);", "wire dac_live = 1'b1;") > 0


def test_logic_bench_catches_complementary_dac_halves_in_reset(tmp_path):
    assert mutant_failures(tmp_path, "dac_n <= 8'h80;\n", "dac_n <= 8'h7f;\n") > 0


def test_logic_bench_catches_a_loop_reset_released_with_the_summing_nodes(tmp_path):
    assert mutant_failures(tmp_path, "localparam int VA_RELEASE = 2;", "localparam int VA_RELEASE = 1;") > 0


def test_logic_bench_catches_a_preset_released_with_the_reset(tmp_path):
    assert mutant_failures(tmp_path, "if (count == 7'(PRESET_END) && ramp_next) int_preset <= 1'b0;",
                           "if (count == 7'(PRESET_END - 1) && ramp_next) int_preset <= 1'b0;") > 0


def test_logic_bench_catches_a_preset_held_into_the_ramp(tmp_path):
    assert mutant_failures(tmp_path, "if (count == 7'(PRESET_END) && ramp_next) int_preset <= 1'b0;",
                           "if (count == 7'd1 && ramp_frame) int_preset <= 1'b0;") > 0


def test_logic_bench_catches_a_ramp_before_the_amplifier_settles(tmp_path):
    assert mutant_failures(tmp_path, "localparam int PRESET_END = 45;", "localparam int PRESET_END = 60;") > 0


def test_logic_bench_catches_a_first_step_without_preset(tmp_path):
    assert mutant_failures(tmp_path, "if (count == 7'd1 && frame == 4'(CAL_START)) int_preset <= 1'b1;", "") > 0


def test_logic_bench_catches_normal_operation_from_the_preset(tmp_path):
    assert mutant_failures(tmp_path, "if (count == 7'(DECIDE + 1) && decide_frame && frame != 4'(CAL_END)) int_preset <= 1'b1;",
                           "if (count == 7'(DECIDE + 1) && decide_frame) int_preset <= 1'b1;") > 0
