import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deser_check  # noqa: E402

SCRIPT = Path(deser_check.__file__)
HIGH = 1.8
PERIOD = 1.25e-9
STEP = 5e-12


def prbs7(count):
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count])


def square(time, first, period, high=HIGH):
    phase = np.mod(time - first, period)
    wave = np.where(phase < period / 2, high, 0.0)
    return np.where(time < first, 0.0, wave)


def steps(time, changes, values, high=HIGH):
    """A level that takes values[i] from changes[i] on."""
    wave = np.zeros_like(time)
    for change, value in zip(changes, values):
        wave[time >= change] = value * high
    return wave


def waves(stream, shift=0, flip=None, bad_level=None, even_delay=300e-12, odd_delay=450e-12):
    """Ideal bench waveforms: the stream on de and do, and words taken from it at a given offset."""
    pairs = len(stream) // 2
    end = 1e-9 + pairs * PERIOD
    time = np.arange(0, end, STEP)
    first_e = 1e-9
    edges_e = first_e + PERIOD * np.arange(pairs)
    edges_o = edges_e + PERIOD / 2
    table = {"time": time}
    table["clk_e"] = square(time, first_e, PERIOD)
    table["clk_o"] = square(time, first_e + PERIOD / 2, PERIOD)
    table["rb"] = steps(time, [4.3e-9], [1])
    table["de"] = steps(time, edges_e + even_delay, stream[0::2])
    table["do"] = steps(time, edges_o + odd_delay, stream[1::2])

    # word clock from clk_e edge 3 on, words out 200 ps after its rising edges
    word_period = 4 * PERIOD
    table["wclk"] = square(time, edges_e[3] + 200e-12, word_period)
    ups = edges_e[3] + 200e-12 + word_period * np.arange(pairs)
    ups = ups[ups < end]
    # the word captured after clk_e edge 3 ends with stream bit 5 (o_2)
    start = -2 + shift
    words = []
    for index in range(len(ups)):
        begin = start + 8 * index
        word = stream[begin:begin + 8] if begin >= 0 and begin + 8 <= len(stream) else np.zeros(8, int)
        words.append(np.array(word))
    words = np.array(words)
    if flip is not None:
        words[flip] ^= 1
    for bit in range(8):
        table[f"w{bit}"] = steps(time, ups + 200e-12, words[:, bit])
    if bad_level is not None:
        word, bit = bad_level
        mask = (time >= ups[word] + 200e-12) & (time < ups[word + 1] + 200e-12)
        table[f"w{bit}"][mask] = 0.5 * HIGH
    return table


def write(path, table, drop=None):
    names = ["time"] + [f"v({name})" for name in deser_check.COLUMNS if name != drop]
    columns = [table["time"]] + [table[name] for name in deser_check.COLUMNS if name != drop]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.9e")
    return path


@pytest.fixture
def stream():
    return prbs7(160)


def test_known_pattern_has_no_errors(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream)))
    assert figures["bit_errors"] == 0
    assert figures["bits"] >= 128 and figures["bits"] % 8 == 0
    assert figures["clock_period_ps"] == pytest.approx(1250, abs=1)


@pytest.mark.parametrize("even, odd", [(300, 450), (450, 300)])
def test_data_delays_are_read_from_the_pins(tmp_path, stream, even, odd):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, even_delay=even * 1e-12, odd_delay=odd * 1e-12)))
    assert figures["data_delay_min_ps"] == pytest.approx(300, abs=10)
    assert figures["data_delay_max_ps"] == pytest.approx(450, abs=10)


def test_latency_known_answer(tmp_path, stream):
    # newest bit decided on clk_o, half a clock period before the next clk_e, and wclk 200 ps after that
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream)))
    assert figures["word_latency_ps"] == pytest.approx(625 + 200, abs=5)


@pytest.mark.parametrize("shift", [1, 2, 5, -3])
def test_any_alignment_is_found(tmp_path, stream, shift):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, shift=shift)))
    assert figures["bit_errors"] == 0


def test_latency_follows_the_alignment(tmp_path, stream):
    plain = deser_check.check(write(tmp_path / "a.txt", waves(stream)))
    later = deser_check.check(write(tmp_path / "b.txt", waves(stream, shift=-2)))
    assert later["word_latency_ps"] - plain["word_latency_ps"] == pytest.approx(PERIOD * 1e12, abs=2)


@pytest.mark.parametrize("word, bit", [(3, 0), (7, 5), (12, 7)])
def test_one_flipped_bit_counts_once(tmp_path, stream, word, bit):
    # the first word after reset is not compared, so flip from the second on
    flip = (word + 1, bit)
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, flip=flip)))
    assert figures["bit_errors"] == 1


def test_flip_in_first_word_after_reset_is_not_counted(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, flip=(0, 2))))
    assert figures["bit_errors"] == 0


def test_mid_level_counts_as_error(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, bad_level=(5, 3))))
    assert figures["bit_errors"] == 1


def test_slipped_words_count_many_errors(tmp_path, stream):
    table = waves(stream)
    slipped = waves(stream, shift=1)
    half = table["time"] > table["time"][-1] / 2
    for bit in range(8):
        table[f"w{bit}"][half] = slipped[f"w{bit}"][half]
    figures = deser_check.check(write(tmp_path / "w.txt", table))
    assert figures["bit_errors"] > 10


def test_missing_file_fails(tmp_path):
    with pytest.raises(deser_check.CheckError):
        deser_check.check(tmp_path / "absent.txt")
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "absent.txt"], capture_output=True, text=True)
    assert done.returncode != 0 and "bit_errors" not in done.stdout


def test_missing_column_fails(tmp_path, stream):
    with pytest.raises(deser_check.CheckError, match="v\\(w5\\)"):
        deser_check.check(write(tmp_path / "w.txt", waves(stream), drop="w5"))


def test_garbled_file_fails(tmp_path, stream):
    path = write(tmp_path / "w.txt", waves(stream))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(deser_check.CheckError):
        deser_check.check(path)
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert done.returncode != 0


def test_truncated_row_fails(tmp_path, stream):
    path = write(tmp_path / "w.txt", waves(stream))
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(deser_check.CheckError):
        deser_check.check(path)


def test_stimulus_that_is_not_prbs7_fails(tmp_path, stream):
    stuck = stream.copy()
    stuck[40:60] = 0
    with pytest.raises(deser_check.CheckError, match="PRBS7"):
        deser_check.check(write(tmp_path / "w.txt", waves(stuck)))


def test_command_prints_figures(tmp_path, stream):
    path = write(tmp_path / "deser_waves.txt", waves(stream))
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "bit_errors = 0" in done.stdout
    assert "bits = " in done.stdout
