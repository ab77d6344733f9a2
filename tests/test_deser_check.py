import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import deser_check  # noqa: E402

SCRIPT = Path(deser_check.__file__)
CASES = Path(__file__).resolve().parent / "cases"
HIGH = 1.8
PERIOD = 1.25e-9
STEP = 5e-12
FIRST_E = 1e-9
RELEASE = 5.05e-9
WCLK_DELAY = 200e-12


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


def waves(stream, shift_bits=0, phase_edges=0, swap=False, flip=None, bad_level=None, release=RELEASE,
          even_delay=300e-12, odd_delay=450e-12):
    """Bench waveforms of a deserialiser built as designed, with the faults that the arguments ask for.

    shift_bits moves the word boundary in the stream, phase_edges starts the word clock that many clk_e
    edges late, and swap exchanges the even and odd bits of every word.
    """
    pairs = len(stream) // 2
    end = FIRST_E + pairs * PERIOD
    time = np.arange(0, end, STEP)
    edges_e = FIRST_E + PERIOD * np.arange(pairs)
    edges_o = edges_e + PERIOD / 2
    table = {"time": time}
    table["clk_e"] = square(time, FIRST_E, PERIOD)
    table["clk_o"] = square(time, FIRST_E + PERIOD / 2, PERIOD)
    table["rb"] = steps(time, [release], [1])
    table["de"] = steps(time, edges_e + even_delay, stream[0::2])
    table["do"] = steps(time, edges_o + odd_delay, stream[1::2])

    # word clock on the third clk_e edge after the first clk_o edge after release, then every fourth
    first = int(np.nonzero(edges_e > edges_o[edges_o > release][0])[0][0]) + 2 + phase_edges
    capture = np.arange(first, pairs, 4)
    ups = edges_e[capture] + WCLK_DELAY
    table["wclk"] = np.zeros_like(time)
    for up in ups:
        table["wclk"][(time >= up) & (time < up + 2 * PERIOD)] = HIGH

    # the word captured on clk_e edge m holds the pairs of edges m-5 to m-2
    words = []
    for edge in capture:
        begin = 2 * (edge - 5) + shift_bits
        word = stream[begin:begin + 8] if begin >= 0 and begin + 8 <= len(stream) else np.zeros(8, int)
        word = np.array(word)
        if swap:
            word = word.reshape(4, 2)[:, ::-1].reshape(8)
        words.append(word)
    words = np.array(words)
    if flip is not None:
        words[flip] ^= 1
    for bit in range(8):
        table[f"w{bit}"] = steps(time, ups + WCLK_DELAY, words[:, bit])
    if bad_level is not None:
        word, bit = bad_level
        mask = (time >= ups[word] + WCLK_DELAY) & (time < ups[word + 1] + WCLK_DELAY)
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
    return prbs7(170)


def test_designed_boundary_has_no_errors(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream)))
    assert figures["bit_errors"] == 0
    assert figures["bits"] >= 128 and figures["bits"] % 8 == 0
    assert figures["clock_period_ps"] == pytest.approx(1250, abs=1)


def test_latency_known_answer(tmp_path, stream):
    # newest bit launched on the clk_o edge 1.5 periods before the capturing clk_e edge, wclk 200 ps later
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream)))
    assert figures["word_latency_ps"] == pytest.approx(1875 + 200, abs=5)


@pytest.mark.parametrize("even, odd", [(300, 450), (450, 300)])
def test_data_delays_are_read_from_the_pins(tmp_path, stream, even, odd):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, even_delay=even * 1e-12, odd_delay=odd * 1e-12)))
    assert figures["data_delay_min_ps"] == pytest.approx(300, abs=10)
    assert figures["data_delay_max_ps"] == pytest.approx(450, abs=10)


def test_late_data_keeps_the_designed_boundary(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, even_delay=590e-12, odd_delay=560e-12)))
    assert figures["bit_errors"] == 0
    assert figures["data_delay_max_ps"] == pytest.approx(590, abs=10)


@pytest.mark.parametrize("offset", [-20e-12, 20e-12])
def test_release_near_a_clk_e_edge(tmp_path, stream, offset):
    release = FIRST_E + 3 * PERIOD + offset
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, release=release)))
    assert figures["bit_errors"] == 0
    assert figures["reset_to_clk_e_ps"] == pytest.approx(-offset * 1e12, abs=6)


@pytest.mark.parametrize("shift", [1, -1])
def test_stream_one_bit_off_fails(tmp_path, stream, shift):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, shift_bits=shift)))
    assert figures["bit_errors"] > 20


@pytest.mark.parametrize("shift", [8, -8])
def test_words_one_word_off_fail(tmp_path, stream, shift):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, shift_bits=shift)))
    assert figures["bit_errors"] > 20


def test_swapped_even_and_odd_fail(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, swap=True)))
    assert figures["bit_errors"] > 20


@pytest.mark.parametrize("edges", [1, -1])
def test_word_clock_one_edge_off_fails(tmp_path, stream, edges):
    # words hold the right pairs for their own capture edge, but the boundary has moved by a pair
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, phase_edges=edges, shift_bits=2 * edges)))
    assert figures["bit_errors"] == figures["bits"]


@pytest.mark.parametrize("word, bit", [(3, 0), (7, 5), (12, 7)])
def test_one_flipped_bit_counts_once(tmp_path, stream, word, bit):
    # the first word after reset is not compared, so flip from the second on
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, flip=(word + 1, bit))))
    assert figures["bit_errors"] == 1


def test_flip_in_first_word_after_reset_is_not_counted(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, flip=(0, 2))))
    assert figures["bit_errors"] == 0


def test_mid_level_counts_as_error(tmp_path, stream):
    figures = deser_check.check(write(tmp_path / "w.txt", waves(stream, bad_level=(5, 3))))
    assert figures["bit_errors"] == 1


def test_slipped_words_count_many_errors(tmp_path, stream):
    table = waves(stream)
    slipped = waves(stream, shift_bits=2)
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


def test_no_word_clock_fails(tmp_path, stream):
    table = waves(stream)
    table["wclk"][:] = 0
    with pytest.raises(deser_check.CheckError):
        deser_check.check(write(tmp_path / "w.txt", table))


def test_reset_never_released_fails(tmp_path, stream):
    table = waves(stream)
    table["rb"][:] = 0
    with pytest.raises(deser_check.CheckError, match="rb"):
        deser_check.check(write(tmp_path / "w.txt", table))


@pytest.mark.parametrize("offset", [-20e-12, 20e-12])
def test_late_data_with_release_near_a_clk_e_edge(tmp_path, stream, offset):
    release = FIRST_E + 3 * PERIOD + offset
    table = waves(stream, release=release, even_delay=590e-12, odd_delay=560e-12)
    figures = deser_check.check(write(tmp_path / "w.txt", table))
    assert figures["bit_errors"] == 0
    assert figures["data_delay_max_ps"] == pytest.approx(590, abs=10)
    assert figures["reset_to_clk_e_ps"] == pytest.approx(-offset * 1e12, abs=6)
    late = deser_check.check(write(tmp_path / "v.txt", waves(stream, release=release, phase_edges=1,
                                                               even_delay=590e-12, odd_delay=560e-12)))
    assert late["bit_errors"] >= 8


def test_garbled_case_file_fails(tmp_path):
    path = CASES / "deser_garbled.txt"
    with pytest.raises(deser_check.CheckError):
        deser_check.check(path)


def write_cases(folder, stream, skip=None, short=None):
    for name, words in deser_check.CASES.values():
        if name != skip:
            cut = stream if short is None or words is None else stream[:short]
            write(folder / name, waves(cut))


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_command_prints_figures_of_every_case(tmp_path, stream):
    write_cases(tmp_path, stream)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "bit_errors = 0" in lines
    assert any(line.startswith("bits = ") for line in lines)
    for case in ("nominal", "late"):
        assert f"{case}_bit_errors = 0" in lines
    assert not any(line.startswith("near_") for line in lines)


def test_command_adds_errors_and_counts_the_nominal_bits(tmp_path, stream):
    write_cases(tmp_path, stream)
    write(tmp_path / "deser_waves.txt", waves(stream, flip=(4, 6)))
    write(tmp_path / "deser_waves_late.txt", waves(stream[:150], flip=(2, 1)))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["bit_errors"] == "2"
    assert int(figures["late_bits"]) < int(figures["nominal_bits"]) == int(figures["bits"])


def test_short_cases_with_their_words_pass(tmp_path, stream):
    # 50 bits leave four compared words after the first capture
    write_cases(tmp_path, stream, short=50)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures["late_bits"] == "32"
    assert figures["bits"] == figures["nominal_bits"] == "152"
    assert figures["bit_errors"] == "0"


def test_short_case_with_too_few_words_fails(tmp_path, stream):
    write_cases(tmp_path, stream, short=50)
    name, words = deser_check.CASES["late"]
    write(tmp_path / name, waves(stream[:48]))
    with pytest.raises(deser_check.CheckError, match="3 words compared, 4 expected"):
        deser_check.check_case(tmp_path / name, words)
    done = run_script(tmp_path)
    assert done.returncode != 0 and "bit_errors" not in done.stdout
    assert "3 words compared" in done.stderr


def test_nominal_case_has_no_word_count(tmp_path, stream):
    path = write(tmp_path / "w.txt", waves(stream[:48]))
    assert deser_check.check_case(path, None)["bits"] == 24


def test_command_fails_when_a_case_is_missing(tmp_path, stream):
    write_cases(tmp_path, stream, skip="deser_waves_late.txt")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "bit_errors" not in done.stdout
