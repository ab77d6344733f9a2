import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build/model/cliveq_model"
CASES = ROOT / "tests/cases"


def run(params, folder, *options):
    assert MODEL.is_file(), "build/model/cliveq_model is missing; make model builds it"
    return subprocess.run([str(MODEL), "--params", str(params), "--out", str(folder), *options], capture_output=True,
                          text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def test_synthetic_link_trains(tmp_path):
    result = run(CASES / "model_synthetic.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for name in ("cold_train_us", "retrain_us", "lms_tap_error_codes", "timing_margin_ui", "eye_height_mv",
                 "eye_width_ui", "strobe_code", "tap_code_0", "ref_code_0", "prbs_errors", "prbs_bits",
                 "jitter_rms_ps", "noise_rms_mv", "monitor_noise_rms_mv", "summer_tau_ps", "summer_fit_rms_mv",
                 "post_cursor_ones_mv", "post_cursor_zeros_mv"):
        assert name in found, f"{name} is not printed"
    assert found["prbs_bits"] > 100000
    assert found["jitter_rms_ps"] == 2
    assert found["monitor_noise_rms_mv"] == pytest.approx(2.3)
    assert found["monitor_kick_mv"] == pytest.approx(3.1)
    assert abs(found["summer_tau_ps"] - 80) < 8
    assert abs(found["ones_level_high_mv"] - found["ones_level_low_mv"]) < 1


def test_dead_channel_fails(tmp_path):
    result = run(CASES / "model_dead_channel.txt", tmp_path)
    assert result.returncode == 1
    assert "cold training" in result.stderr and "fail" in result.stderr
    assert "cold_train_us" not in result.stdout


def test_garbled_params_name_the_line(tmp_path):
    lines = (CASES / "model_synthetic.txt").read_text().splitlines()
    index = next(n for n, line in enumerate(lines) if line.startswith("slicer_tau_s "))
    lines[index] = "slicer_tau_s 3e-11 oops"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    result = run(garbled, tmp_path)
    assert result.returncode == 1
    assert f"garbled.txt:{index + 1}: slicer_tau_s takes 1 values, found 2" in result.stderr


def test_params_without_pad_rows_fail(tmp_path):
    lines = (CASES / "model_synthetic.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("pad_", "summer_input_v ", "summer_output_v "))]
    old = tmp_path / "old.txt"
    old.write_text("\n".join(kept) + "\n")
    result = run(old, tmp_path)
    assert result.returncode == 1
    assert ("old.txt: missing pad_aggressor_a_v, pad_aggressor_b_v, pad_victim_v, pad_zero_v, summer_input_v, "
            "summer_output_v") in result.stderr
    assert "cold_train_us" not in result.stdout


def test_params_without_monitor_rows_fail(tmp_path):
    lines = (CASES / "model_synthetic.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("monitor_")]
    old = tmp_path / "shared.txt"
    old.write_text("\n".join(kept) + "\n")
    result = run(old, tmp_path)
    assert result.returncode == 1
    assert "shared.txt: missing monitor_kick_v, monitor_noise_v_rms, monitor_offset_v" in result.stderr
    assert "cold_train_us" not in result.stdout


def test_missing_params_fail(tmp_path):
    result = run(tmp_path / "absent.txt", tmp_path)
    assert result.returncode == 1
    assert "cannot open" in result.stderr


def test_bad_option_fails(tmp_path):
    result = run(CASES / "model_synthetic.txt", tmp_path, "--jitter-ps", "two")
    assert result.returncode == 2
    assert "--jitter-ps takes a number" in result.stderr


def test_codes_file_and_lane_eye(tmp_path):
    sys.path.insert(0, str(ROOT / "lane"))
    import codes

    result = run(CASES / "model_synthetic.txt", tmp_path, "--lane-dq", "3", "--lane-bits", "16:156")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    values = codes.read(tmp_path / "codes.txt", lane=True)
    assert values["strobe_code"] == found["strobe_code"]
    assert values["tap_code"] == [found[f"tap_code_{dq}"] for dq in range(8)]
    assert values["ref_code"] == [found[f"ref_code_{dq}"] for dq in range(8)]
    assert values["pattern_offset"] == [(47 * stream) % 127 for stream in range(10)]
    assert values["lane_dq"] == 3 and values["lane_bits"] == [16, 156]
    assert values["lane_eye_height_v"] * 1e3 == pytest.approx(found["lane_eye_height_mv"], rel=1e-5)


def test_codes_file_without_lane_rows(tmp_path):
    sys.path.insert(0, str(ROOT / "lane"))
    import codes

    assert run(CASES / "model_synthetic.txt", tmp_path).returncode == 0
    values = codes.read(tmp_path / "codes.txt")
    assert "lane_dq" not in values
    with pytest.raises(codes.CodesError, match="missing lane_dq"):
        codes.read(tmp_path / "codes.txt", lane=True)


def test_failed_training_writes_no_codes(tmp_path):
    assert run(CASES / "model_dead_channel.txt", tmp_path).returncode == 1
    assert not (tmp_path / "codes.txt").exists()


def test_bad_lane_options_fail(tmp_path):
    for options in (("--lane-dq", "8", "--lane-bits", "16:156"), ("--lane-dq", "3", "--lane-bits", "16:16"),
                    ("--lane-dq", "3", "--lane-bits", "0:300"), ("--lane-dq", "3")):
        result = run(CASES / "model_synthetic.txt", tmp_path, *options)
        assert result.returncode == 2, options


def test_lane_monitor_bits(tmp_path):
    outcomes = {}
    for parity in (0, 1):
        requests = tmp_path / f"requests_{parity}.txt"
        requests.write_text("".join(f"{bit} {40 if bit % 4 < 2 else -40}\n" for bit in range(16 + parity, 60, 2)))
        out = tmp_path / f"run_{parity}"
        outcomes[parity] = run(CASES / "model_synthetic.txt", out, "--lane-dq", "3", "--lane-bits", "16:150",
                               "--lane-monitor", str(requests)), out
    passed = [parity for parity, (result, _) in outcomes.items() if result.returncode == 0]
    assert len(passed) == 1
    failed, _ = outcomes[1 - passed[0]]
    assert failed.returncode == 1 and "is not sampled by clk_e in the model" in failed.stderr
    lines = [line.split() for line in (outcomes[passed[0]][1] / "lane_monitor.txt").read_text().splitlines()
             if not line.startswith("#")]
    assert len(lines) == 22
    table = [float(value) for value in next(line for line in (CASES / "model_synthetic.txt").read_text().splitlines()
                                            if line.startswith("ref_level_v ")).split()[1:]]
    for bit, code, data, level, threshold in lines:
        assert int(bit) % 2 == passed[0] and abs(int(code)) == 40 and data in ("0", "1")
        assert (float(level) > 0) == (data == "1")
        # the synthetic file's offset of -0.4 mV and term of 3.1 mV towards the decision
        reference = table[40 if int(code) > 0 else 128 + 40]
        assert float(threshold) == pytest.approx(reference - 0.4e-3 + (3.1e-3 if data == "1" else -3.1e-3), abs=1e-9)


def test_lane_monitor_garbled_or_alone_fails(tmp_path):
    requests = tmp_path / "requests.txt"
    requests.write_text("16 40\n18 forty\n")
    result = run(CASES / "model_synthetic.txt", tmp_path, "--lane-dq", "3", "--lane-bits", "16:150",
                 "--lane-monitor", str(requests))
    assert result.returncode == 1 and "requests.txt:2: a line must hold a bit and a reference code" in result.stderr
    requests.write_text("# no bits\n")
    result = run(CASES / "model_synthetic.txt", tmp_path, "--lane-dq", "3", "--lane-bits", "16:150",
                 "--lane-monitor", str(requests))
    assert result.returncode == 1 and "no lane monitor bits" in result.stderr
    result = run(CASES / "model_synthetic.txt", tmp_path, "--lane-monitor", str(requests))
    assert result.returncode == 2 and "--lane-monitor needs --lane-dq" in result.stderr
