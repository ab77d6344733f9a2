import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dline_check  # noqa: E402

SCRIPT = Path(dline_check.__file__)
HIGH = 1.8
PERIOD = 1.25e-9
EDGE = 40e-12
FIRST = 1e-9
START = 6e-9
SETTING = 4.625 * PERIOD
LOAD_AFTER = 450e-12
LOAD_HIGH = 3.5 * PERIOD
SETTLE = 3 * PERIOD
BOUNDARY = dline_check.SHORT


def linear_delay(code):
    return 600e-12 + 15e-12 * code


# narrow clk_e pulses leave the old and new waves low together after any jump
NARROW = 0.35 * PERIOD


def steep_delay(code):
    # 0 to 127 moves the line by two periods and 40 ps
    return 600e-12 + 20e-12 * code


class Bench:
    """Piecewise-linear bench waves with a known delay for every setting of a list of codes."""

    def __init__(self, codes=None, delay=linear_delay, down_delay=None, duty_extra=None, shift=None, high=PERIOD / 2,
                 settle=None, tap_drift=None, inverted=()):
        self.codes = list(dline_check.CODES if codes is None else codes)
        self.high = high
        self.stop = START + len(self.codes) * SETTING + 4e-9
        self.delay = delay
        self.down_delay = down_delay or delay
        self.duty_extra = duty_extra or {}
        self.shift = shift or {}
        self.settle = settle or {}
        self.tap_drift = tap_drift or {}
        self.inverted = inverted

    def setting_delay(self, index):
        code = self.codes[index]
        return (self.delay if index < 128 else self.down_delay)(code) + self.shift.get(index, 0.0)

    def width(self, index):
        return self.high + self.duty_extra.get(self.codes[index], 0.0)

    def strobe(self):
        points, moment = [(0.0, 0.0)], FIRST
        while moment < self.stop:
            points += [(moment, 0.0), (moment + EDGE, HIGH), (moment + PERIOD / 2, HIGH), (moment + PERIOD / 2 + EDGE, 0.0)]
            moment += PERIOD
        return points

    def low(self, index, moment):
        phase = (moment - FIRST - self.setting_delay(index)) % PERIOD
        return phase >= self.width(index) + EDGE - 1e-15

    def switch(self, index):
        """First moment after the mux takes the new code when the old and the new clk_e are both low.

        The mux is taken to sit 600 ps ahead of clk_e."""
        nominal = START + index * SETTING + self.settle.get(index, SETTLE) + 600e-12
        moments = []
        for which in (index - 1, index):
            first = FIRST + self.setting_delay(which) + self.width(which) + EDGE
            count = np.ceil((nominal - first) / PERIOD)
            moments += [first + (count + n) * PERIOD for n in range(4)]
        for moment in sorted(moments):
            if self.low(index - 1, moment) and self.low(index, moment):
                return moment

        # a jump whose waves are never low together parks clk_e low from the old fall to the new rise
        for moment in sorted(moments):
            if self.low(index - 1, moment):
                return moment
        raise AssertionError(f"setting {index} never finds both clk_e waves low")

    def clock(self):
        """clk_e: the strobe delayed by the delay of each setting in turn, switched glitch free."""
        bounds = [0.0] + [self.switch(index) for index in range(1, len(self.codes))] + [self.stop - 1e-9]
        points, edges, launched = [(0.0, 0.0)], [], -1
        for index, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
            # no strobe edge comes out twice, so a longer delay leaves one long interval
            count = max(launched + 1, int(np.ceil((begin - FIRST - self.setting_delay(index)) / PERIOD)))
            rise = FIRST + self.setting_delay(index) + count * PERIOD
            while rise < end:
                width = self.width(index)
                points += [(rise, 0.0), (rise + EDGE, HIGH), (rise + width, HIGH), (rise + width + EDGE, 0.0)]
                edges.append(rise)
                launched = count
                count += 1
                rise += PERIOD
        return points, edges

    def bits(self, bit, skew=0.0, edge=EDGE):
        level = (self.codes[0] >> bit) & 1
        points = [(0.0, HIGH * level)]
        for index, code in enumerate(self.codes):
            new = (code >> bit) & 1
            if new != level:
                moment = START + index * SETTING + skew
                points += [(moment, HIGH * level), (moment + edge, HIGH * new)]
                level = new
        return points

    def load(self, count=None):
        points = [(0.0, 0.0)]
        for index in range(len(self.codes) if count is None else count):
            moment = START + index * SETTING + LOAD_AFTER
            points += [(moment, 0.0), (moment + EDGE, HIGH), (moment + LOAD_HIGH, HIGH), (moment + LOAD_HIGH + EDGE, 0.0)]
        return points

    @staticmethod
    def divided(edges, every=4):
        points = [(0.0, 0.0)]
        for rise in edges[every - 1::every]:
            points += [(rise + 100e-12, 0.0), (rise + 100e-12 + EDGE, HIGH), (rise + 100e-12 + 2 * PERIOD, HIGH),
                       (rise + 100e-12 + 2 * PERIOD + EDGE, 0.0)]
        return points

    def taps(self, stage):
        """A tap's wave, the strobe delayed by the tap's code less 500 ps, moving by its drift each period."""
        delay = self.delay(dline_check.CODES_PER_TAP * stage) - 500e-12
        drift = self.tap_drift.get(stage, 0.0)
        points = [(0.0, 0.0)] + [(moment + delay + drift * (n // 4), level)
                                 for n, (moment, level) in enumerate(self.strobe()[1:])]
        return [(moment, HIGH - level) for moment, level in points] if stage in self.inverted else points

    def table(self, clock=None, words=None, pulses=(), taps=False, loads=None, bus=None):
        clock_points, edges = self.clock() if clock is None else clock
        for start, width, peak in pulses:
            clock_points = clock_points + [(start, 0.0), (start + 10e-12, peak), (start + width - 10e-12, peak),
                                           (start + width, 0.0)]
        waves = {
            "in": self.strobe(),
            "out": clock_points,
            "clk_e": clock_points,
            "wclk": self.divided(edges) if words is None else words,
            "load": self.load(loads),
        }
        for bit in range(7):
            skew, edge = (bus or {}).get(bit, (30e-12 * bit, EDGE))
            waves[f"c{bit}"] = self.bits(bit, skew=skew, edge=edge)
        if taps:
            for stage, name in enumerate(dline_check.TAPS):
                waves[name] = self.taps(stage)
        time = np.unique(np.round(np.concatenate([[t for t, _ in points] for points in waves.values()] + [[self.stop]]), 15))
        table = {"time": time}
        for name, points in waves.items():
            moments, levels = zip(*sorted(points, key=lambda point: point[0]))
            table[name] = np.interp(time, np.array(moments) + np.arange(len(moments)) * 1e-18, levels)
        return table


def write(path, table, drop=None, codes=None):
    names = [name for name in dline_check.COLUMNS + dline_check.TAPS if name in table and name != drop]
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        np.savetxt(stream, np.column_stack([table["time"]] + [table[name] for name in names]), fmt="%.12e")
    codes = dline_check.CODES if codes is None else codes
    path.with_name("dline_codes.txt").write_text(" ".join(map(str, codes)) + "\n")
    return path


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    bench = Bench()
    path = write(tmp_path_factory.mktemp("plain") / "w.txt", bench.table())
    return bench, path


def test_known_delays(plain):
    _, path = plain
    figures = dline_check.check(path)
    assert figures["range_ps"] == pytest.approx(127 * 15, abs=1)
    assert figures["step_max_ps"] == pytest.approx(15, abs=0.5)
    assert figures["step_min_ps"] == pytest.approx(15, abs=0.5)
    assert figures["word_edge_errors"] == 0


def test_duty_error_is_zero_for_equal_widths(plain):
    _, path = plain
    figures = dline_check.check(path)
    for code in dline_check.DUTY_CODES:
        assert figures[f"duty_error_{code}_ps"] == pytest.approx(0, abs=0.5)


def test_duty_error_known_answer(tmp_path):
    bench = Bench(duty_extra={64: 12e-12, 127: -7e-12})
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["duty_error_0_ps"] == pytest.approx(0, abs=0.5)
    assert figures["duty_error_64_ps"] == pytest.approx(12, abs=0.5)
    assert figures["duty_error_127_ps"] == pytest.approx(-7, abs=0.5)


def test_delays_wrap_over_several_periods(tmp_path):
    # 30 ps a code makes the line 3.8 ns long, three strobe periods
    bench = Bench(delay=lambda code: 400e-12 + 30e-12 * code)
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["range_ps"] == pytest.approx(127 * 30, abs=1)
    assert figures["step_max_ps"] == pytest.approx(30, abs=0.5)


def coarse_boundary(size):
    def delay(code):
        return 600e-12 + 15e-12 * code + (size - 15e-12) * (code >= 41)
    return delay


@pytest.mark.parametrize("up, down, worst", [(24e-12, 15e-12, 24), (15e-12, 27e-12, 27), (22e-12, 26e-12, 26), (26e-12, 22e-12, 26)])
def test_largest_step_of_either_sweep(tmp_path, up, down, worst):
    bench = Bench(delay=coarse_boundary(up), down_delay=coarse_boundary(down))
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["step_max_ps"] == pytest.approx(worst, abs=0.5)


def test_backward_step_is_negative(tmp_path):
    bench = Bench(delay=coarse_boundary(-5e-12))
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["step_min_ps"] == pytest.approx(-5, abs=0.5)
    assert figures["step_max_ps"] == pytest.approx(15, abs=0.5)


@pytest.mark.parametrize("offset, span", [(5e-12, 127 * 15 - 5), (-5e-12, 127 * 15)])
def test_range_is_the_smaller_sweep(tmp_path, offset, span):
    # the down sweep comes back to code 0 with an offset, so one of the sweeps spans 5 ps less
    bench = Bench(down_delay=lambda code: linear_delay(code) + offset)
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["range_ps"] == pytest.approx(span, abs=0.5)


def pulse_after(bench, edge, offset, width, peak):
    return bench.clock()[1][edge] + PERIOD / 2 + offset, width, peak


def test_runt_on_clk_e_counts(plain, tmp_path):
    bench, _ = plain
    table = bench.table(pulses=[pulse_after(bench, 300, 250e-12, 60e-12, 0.6 * HIGH)])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] == 1


def test_runt_below_the_middle_is_not_an_edge(plain, tmp_path):
    bench, _ = plain
    table = bench.table(pulses=[pulse_after(bench, 300, 250e-12, 60e-12, 0.4 * HIGH)])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] == 0


def without_edge(bench, index):
    """The clock's points and edges with one rising edge and its high phase taken out."""
    points, edges = bench.clock()
    lost = edges[index]
    kept = [point for point in points if not lost - 1e-12 <= point[0] <= lost + PERIOD / 2 + EDGE + 1e-12]
    return kept, [edge for edge in edges if edge != lost]


def test_full_extra_pulse_counts(plain, tmp_path):
    bench, _ = plain
    extra = pulse_after(bench, 500, 200e-12, 150e-12, HIGH)
    table = bench.table(words=Bench.divided(sorted(bench.clock()[1] + [extra[0]])), pulses=[extra])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] == 1


def test_missed_edge_counts(plain, tmp_path):
    bench, _ = plain
    kept, remaining = without_edge(bench, 400)
    table = bench.table(clock=(kept, remaining), words=Bench.divided(remaining))
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] == 1


def test_runt_counted_by_the_divider_slips_the_word(plain, tmp_path):
    bench, _ = plain
    edges = bench.clock()[1]
    runt = pulse_after(bench, 300, 250e-12, 60e-12, 0.6 * HIGH)
    table = bench.table(words=Bench.divided(sorted(edges + [runt[0]])), pulses=[runt])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    # the runt itself and one word clock interval that holds three clk_e edges
    assert figures["word_edge_errors"] == 2


def test_doubled_word_clock_edge_counts(plain, tmp_path):
    bench, _ = plain
    edges = bench.clock()[1]
    words = Bench.divided(edges)
    extra = edges[601] + 100e-12
    words += [(extra, 0.0), (extra + EDGE, HIGH), (extra + PERIOD / 2, HIGH), (extra + PERIOD / 2 + EDGE, 0.0)]
    table = bench.table(words=words)
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] >= 1


def copy(source, path, lines=None):
    path.write_text("\n".join(source.read_text().splitlines() if lines is None else lines))
    path.with_name("dline_codes.txt").write_text(source.with_name("dline_codes.txt").read_text())
    return path


def test_missing_load_pulse_fails(tmp_path):
    bench = Bench(codes=dline_check.SWEEP[:-1])
    with pytest.raises(dline_check.CheckError, match="load pulses"):
        dline_check.check(write(tmp_path / "w.txt", bench.table()))


def test_wrong_code_sequence_fails(tmp_path):
    codes = list(dline_check.CODES)
    codes[50] = 52
    bench = Bench(codes=codes)
    with pytest.raises(dline_check.CheckError, match="code bus"):
        dline_check.check(write(tmp_path / "w.txt", bench.table()))


def test_slow_bus_bit_past_the_middle_passes(plain, tmp_path):
    # c6 starts 200 ps after the bus and takes 400 ps, so it is at 62% when load rises
    bench, _ = plain
    table = bench.table(bus={6: (200e-12, 400e-12)})
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["range_ps"] == pytest.approx(127 * 15, abs=1)


def test_bus_bit_after_load_rise_fails(plain, tmp_path):
    # c6 is at 30% when load rises
    bench, _ = plain
    table = bench.table(bus={6: (440e-12, 100e-12)})
    with pytest.raises(dline_check.CheckError, match="still moving"):
        dline_check.check(write(tmp_path / "w.txt", table))


def test_missing_file_fails(plain, tmp_path):
    with pytest.raises(dline_check.CheckError):
        dline_check.check(tmp_path / "absent.txt")
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "absent.txt"], capture_output=True, text=True)
    assert done.returncode != 0 and "range_ps" not in done.stdout


def test_missing_codes_file_fails(plain, tmp_path):
    _, source = plain
    path = tmp_path / "w.txt"
    path.write_text(source.read_text())
    with pytest.raises(dline_check.CheckError, match="dline_codes.txt"):
        dline_check.check(path)


ALL = " ".join(map(str, dline_check.CODES))


@pytest.mark.parametrize("text", ["", "0 127 x 7", ALL.replace(" 126 125 ", " 125 126 "), ALL + " 128", ALL[:-2],
                                  ALL.replace(" 5 6 ", " 5 x ", 1), ALL.replace(" 64 ", " 64.5 ", 1)])
def test_garbled_codes_file_fails(plain, tmp_path, text):
    _, source = plain
    path = copy(source, tmp_path / "w.txt")
    path.with_name("dline_codes.txt").write_text(text)
    with pytest.raises(dline_check.CheckError):
        dline_check.check(path)


def test_missing_column_fails(plain, tmp_path):
    bench, _ = plain
    with pytest.raises(dline_check.CheckError, match="v\\(wclk\\)"):
        dline_check.check(write(tmp_path / "w.txt", bench.table(), drop="wclk"))


def test_garbled_file_fails(plain, tmp_path):
    _, source = plain
    lines = source.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path = copy(source, tmp_path / "w.txt", lines)
    with pytest.raises(dline_check.CheckError):
        dline_check.check(path)
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert done.returncode != 0 and "step_max_ps" not in done.stdout


def test_truncated_file_fails(plain, tmp_path):
    _, source = plain
    lines = source.read_text().splitlines()
    path = copy(source, tmp_path / "w.txt", lines[: len(lines) // 2])
    with pytest.raises(dline_check.CheckError):
        dline_check.check(path)


def test_command_prints_figures(plain, tmp_path):
    _, source = plain
    copy(source, tmp_path / "dline_waves.txt")
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "word_edge_errors = 0" in done.stdout
    assert "boundary_edge_errors = 0" in done.stdout
    assert "range_ps = " in done.stdout


# the jumps after the sweep

def test_jump_errors_count_on_the_boundary_figure_only(plain, tmp_path):
    # a runt after the sweep's last read edge, among the jumps
    bench, _ = plain
    edges = bench.clock()[1]
    late = len(edges) - 8
    table = bench.table(pulses=[pulse_after(bench, late, 250e-12, 60e-12, 0.6 * HIGH)])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] == 0
    assert figures["boundary_edge_errors"] == 1


def test_sweep_errors_count_on_both_figures(plain, tmp_path):
    bench, _ = plain
    table = bench.table(pulses=[pulse_after(bench, 300, 250e-12, 60e-12, 0.6 * HIGH)])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["word_edge_errors"] == 1
    assert figures["boundary_edge_errors"] == 1


@pytest.fixture(scope="module")
def steep(tmp_path_factory):
    bench = Bench(delay=steep_delay, high=NARROW)
    path = write(tmp_path_factory.mktemp("steep") / "w.txt", bench.table())
    return bench, path


def test_jumps_over_several_periods_known_answer(steep):
    _, path = steep
    figures = dline_check.check(path)
    assert figures["range_ps"] == pytest.approx(127 * 20, abs=1)
    assert figures["step_max_ps"] == pytest.approx(20, abs=0.5)
    assert figures["boundary_step_max_ps"] == pytest.approx(20, abs=0.5)
    assert figures["word_edge_errors"] == 0
    assert figures["boundary_edge_errors"] == 0


def without_edge_after_the_jump(bench):
    """The narrow clock's points and edges without the edge after the longest interval, the jump from 0 to 127."""
    points, edges = bench.clock()
    gaps = np.diff(edges)
    lost = edges[int(np.argmax(gaps)) + 1]
    assert gaps.max() == pytest.approx(PERIOD + 127 * 20e-12, abs=1e-12)
    kept = [point for point in points if not lost - 1e-12 <= point[0] <= lost + NARROW + EDGE + 1e-12]
    return kept, [edge for edge in edges if edge != lost]


def test_missed_edge_after_a_jump_counts(steep, tmp_path):
    # the jump from 0 to 127 leaves one interval of a period and 2540 ps, and the edge after it goes
    bench, _ = steep
    kept, remaining = without_edge_after_the_jump(bench)
    table = bench.table(clock=(kept, remaining), words=Bench.divided(remaining))
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["boundary_edge_errors"] == 1
    assert figures["word_edge_errors"] == 0


def test_close_pair_at_a_jump_counts_once(steep, tmp_path):
    # a full extra edge 560 ps after the last edge before the jump back to 0, which the divider counts,
    # is one error and not a word interval of five edges next to one of three
    bench, _ = steep
    edges = bench.clock()[1]
    extra = (edges[-12] + 560e-12, 150e-12, HIGH)
    table = bench.table(words=Bench.divided(sorted(edges + [extra[0]])), pulses=[extra])
    figures = dline_check.check(write(tmp_path / "w.txt", table))
    assert figures["boundary_edge_errors"] == 1
    assert figures["word_edge_errors"] == 0


@pytest.mark.parametrize("shift, worst, least", [({5: 9e-12}, 24, 6), ({200: 12e-12}, 27, 3),
                                                 ({5: 9e-12, 200: 12e-12}, 27, 3), ({5: 12e-12, 200: 9e-12}, 27, 3),
                                                 ({200: -50e-12}, 65, -35)])
def test_largest_step_in_either_order(tmp_path, shift, worst, least):
    # setting 5 is code 5 going up and setting 200 is code 54 coming down
    bench = Bench(shift=shift)
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["step_max_ps"] == pytest.approx(worst, abs=0.5)
    assert figures["boundary_step_max_ps"] == pytest.approx(worst, abs=0.5)
    assert figures["step_min_ps"] == pytest.approx(least, abs=0.5)


def test_next_code_on_the_mux_early_is_not_read(tmp_path):
    # code 1 reaches clk_e 1.1 periods after its load rise and the line's delay is 1100 ps at code 0,
    # so a window that closed half a period and the code 0 delay after the load rise would read code
    # 1 for code 0 and show a step of 0 ps
    delay = lambda code: 1100e-12 + 15e-12 * code  # noqa: E731
    bench = Bench(delay=delay, settle={1: LOAD_AFTER + 1.1 * PERIOD - 600e-12})
    figures = dline_check.check(write(tmp_path / "w.txt", bench.table()))
    assert figures["step_max_ps"] == pytest.approx(15, abs=0.5)
    assert figures["step_min_ps"] == pytest.approx(15, abs=0.5)


@pytest.mark.parametrize("loads", [len(dline_check.CODES) - 1, len(dline_check.CODES) + 1])
def test_wrong_number_of_settings_fails(plain, tmp_path, loads):
    bench, _ = plain
    with pytest.raises(dline_check.CheckError, match="load pulses"):
        dline_check.check(write(tmp_path / "w.txt", bench.table(loads=loads)))


def test_sweep_without_the_jumps_fails(tmp_path):
    bench = Bench(codes=dline_check.SWEEP)
    with pytest.raises(dline_check.CheckError, match="dline_codes.txt"):
        dline_check.check(write(tmp_path / "w.txt", bench.table(), codes=dline_check.SWEEP))


# the short deck

@pytest.fixture(scope="module")
def short(tmp_path_factory):
    bench = Bench(codes=BOUNDARY, delay=steep_delay, high=NARROW)
    path = write(tmp_path_factory.mktemp("short") / "w.txt", bench.table(taps=True), codes=BOUNDARY)
    return bench, path


def short_figures(tmp_path, **options):
    bench = Bench(codes=BOUNDARY, high=NARROW, **{"delay": steep_delay, **options})
    return dline_check.check(write(tmp_path / "w.txt", bench.table(taps=True), codes=BOUNDARY))


def test_short_deck_known_answer(short):
    _, path = short
    figures = dline_check.check(path)
    assert figures["range_ps"] == pytest.approx(127 * 20, abs=1)
    assert figures["step_max_ps"] == pytest.approx(20, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(20, abs=0.1)
    assert figures["table_residual_ps"] == pytest.approx(0, abs=0.05)
    assert figures["boundary_step_max_ps"] == pytest.approx(20, abs=0.1)
    assert figures["boundary_edge_errors"] == 0
    assert sorted(figures) == ["boundary_edge_errors", "boundary_step_max_ps", "range_ps", "step_max_ps",
                               "step_min_ps", "table_residual_ps"]


@pytest.mark.parametrize("shift, span", [({3: 2e-12}, 127 * 20 - 2), ({0: 2e-12}, 127 * 20 - 2),
                                         ({1: -40e-12}, 127 * 20), ({2: -2e-12}, 127 * 20 - 2)])
def test_short_deck_range(tmp_path, shift, span):
    # a later code 0 setting shortens the range from either side, and only the second code 127 setting counts
    figures = short_figures(tmp_path, shift=shift)
    assert figures["range_ps"] == pytest.approx(span, abs=0.1)


@pytest.mark.parametrize("shift, worst", [({5: 9e-12}, 29), ({7: 12e-12}, 32), ({5: 9e-12, 7: 12e-12}, 32),
                                          ({5: 12e-12, 7: 9e-12}, 32), ({7: -50e-12}, 70)])
def test_short_deck_largest_adjacent_step(tmp_path, shift, worst):
    # settings 5 and 7 are fine codes 2 and 4 of the sweep on tap 0, and 50 ps less at code 4 turns
    # the step from 3 to 30 ps backwards and makes the next one 70 ps
    figures = short_figures(tmp_path, shift=shift)
    assert figures["boundary_step_max_ps"] == pytest.approx(worst, abs=0.1)
    assert figures["step_max_ps"] == pytest.approx(worst, abs=0.1)


# the table of every code from the taps and the fine codes of tap 0

def test_table_finds_a_step_that_no_setting_crosses(tmp_path):
    # 12 ps more from tap 11 on, a boundary that the deck never steps across
    figures = short_figures(tmp_path, delay=lambda code: steep_delay(code) + 12e-12 * (code >= 88))
    assert figures["step_max_ps"] == pytest.approx(32, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(20, abs=0.1)
    assert figures["boundary_step_max_ps"] == pytest.approx(20, abs=0.1)
    assert figures["table_residual_ps"] == pytest.approx(0, abs=0.05)


def test_table_step_backwards_at_a_boundary(tmp_path):
    # taps 90 ps apart under seven fine steps of 20 ps fall back by 50 ps at every boundary
    figures = short_figures(tmp_path, delay=lambda code: 600e-12 + 90e-12 * (code // 8) + 20e-12 * (code % 8))
    assert figures["step_max_ps"] == pytest.approx(50, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(-50, abs=0.1)


@pytest.mark.parametrize("step", [10e-12, 20e-12])
def test_table_step_known_answer(tmp_path, step):
    figures = short_figures(tmp_path, delay=lambda code: 600e-12 + step * code)
    assert figures["step_max_ps"] == pytest.approx(step * 1e12, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(step * 1e12, abs=0.1)
    assert figures["range_ps"] == pytest.approx(127 * step * 1e12, abs=0.1)


@pytest.mark.parametrize("index", [0, 2, 11, 12, 15, 17, 21])
@pytest.mark.parametrize("sign", [1, -1])
def test_check_code_off_the_table_fails(tmp_path, index, sign):
    # code 0 first, code 127 read, code 8, code 7 again, code 31 again, code 64 and code 119 again
    shift = {index: sign * (dline_check.RESIDUAL_LIMIT + 0.5e-12)}
    with pytest.raises(dline_check.CheckError, match="do not add up"):
        short_figures(tmp_path, shift=shift)


@pytest.mark.parametrize("sign", [1, -1])
def test_residual_within_the_limit_is_printed(tmp_path, sign):
    residual = dline_check.RESIDUAL_LIMIT - 0.5e-12
    figures = short_figures(tmp_path, shift={17: sign * residual})
    assert figures["table_residual_ps"] == pytest.approx(residual * 1e12, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(20 + residual * 1e12, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(20 - residual * 1e12, abs=0.1)


@pytest.mark.parametrize("shift", [{13: 2e-12, 15: -2e-12}, {13: -2e-12, 15: 2e-12}])
def test_table_takes_the_worst_of_two_readings(tmp_path, shift):
    # code 31 read 2 ps early once and 2 ps late once, in either order
    figures = short_figures(tmp_path, shift=shift)
    assert figures["step_max_ps"] == pytest.approx(22, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(18, abs=0.1)
    assert figures["table_residual_ps"] == pytest.approx(2, abs=0.05)


def test_tap_read_on_its_falling_edge_fails(tmp_path):
    # taps 8 to 15 inverted, so their rising edges lie half a period away from the line's
    with pytest.raises(dline_check.CheckError):
        short_figures(tmp_path, inverted=range(8, 16))


@pytest.mark.parametrize("stage", [1, 9, 15])
def test_tap_that_still_moves_fails(tmp_path, stage):
    # a tap that drifts by the whole tolerance each period spreads by more than it over its edges
    with pytest.raises(dline_check.CheckError, match="moved by"):
        short_figures(tmp_path, tap_drift={stage: dline_check.TAP_STEADY})


def test_tap_read_late_moves_its_own_codes(tmp_path):
    delay = lambda code: steep_delay(code) + 2e-12 * (code // 8 == 10)  # noqa: E731
    figures = short_figures(tmp_path, delay=delay)
    assert figures["step_max_ps"] == pytest.approx(22, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(18, abs=0.1)


def test_table_steps_need_sixteen_taps_and_eight_fine_codes():
    with pytest.raises(dline_check.CheckError):
        dline_check.table_steps(np.zeros(15), np.zeros(8), {0: [0.0]})
    with pytest.raises(dline_check.CheckError):
        dline_check.table_steps(np.zeros(16), np.zeros(7), {0: [0.0]})


def test_short_deck_runt_counts(short, tmp_path):
    bench, _ = short
    table = bench.table(taps=True, pulses=[pulse_after(bench, 40, 250e-12, 60e-12, 0.6 * HIGH)])
    figures = dline_check.check(write(tmp_path / "w.txt", table, codes=BOUNDARY))
    assert figures["boundary_edge_errors"] == 1


def test_short_deck_missed_edge_counts(short, tmp_path):
    bench, _ = short
    kept, remaining = without_edge(bench, 45)
    table = bench.table(clock=(kept, remaining), words=Bench.divided(remaining), taps=True)
    figures = dline_check.check(write(tmp_path / "w.txt", table, codes=BOUNDARY))
    assert figures["boundary_edge_errors"] == 1


def test_short_deck_missed_edge_after_a_jump_counts(short, tmp_path):
    # the jump from 0 to 127 leaves one interval of a period and 2540 ps, and the edge after it goes
    bench, _ = short
    kept, remaining = without_edge_after_the_jump(bench)
    table = bench.table(clock=(kept, remaining), words=Bench.divided(remaining), taps=True)
    figures = dline_check.check(write(tmp_path / "w.txt", table, codes=BOUNDARY))
    assert figures["boundary_edge_errors"] == 1


def test_short_deck_close_pair_counts_once(short, tmp_path):
    # a full extra edge 560 ps after the edge that makes a word clock edge, which the divider counts,
    # is one error and not a word interval of five edges next to one of three
    bench, _ = short
    edges = bench.clock()[1]
    extra = (edges[51] + 560e-12, 150e-12, HIGH)
    table = bench.table(words=Bench.divided(sorted(edges + [extra[0]])), pulses=[extra], taps=True)
    figures = dline_check.check(write(tmp_path / "w.txt", table, codes=BOUNDARY))
    assert figures["boundary_edge_errors"] == 1


@pytest.mark.parametrize("loads", [len(BOUNDARY) - 1, len(BOUNDARY) + 1])
def test_short_deck_wrong_number_of_settings_fails(short, tmp_path, loads):
    bench, _ = short
    with pytest.raises(dline_check.CheckError, match="load pulses"):
        dline_check.check(write(tmp_path / "w.txt", bench.table(taps=True, loads=loads), codes=BOUNDARY))


def test_short_deck_codes_file_of_the_other_deck_fails(short, tmp_path):
    bench, _ = short
    with pytest.raises(dline_check.CheckError):
        dline_check.check(write(tmp_path / "w.txt", bench.table(taps=True)))


def test_short_deck_without_taps_fails(short, tmp_path):
    bench, _ = short
    with pytest.raises(dline_check.CheckError, match="xdut.tap"):
        dline_check.check(write(tmp_path / "w.txt", bench.table(), codes=BOUNDARY))


def test_short_deck_old_list_fails(short, tmp_path):
    # the list of the deck before the fine codes of tap 0
    bench, source = short
    path = copy(source, tmp_path / "w.txt")
    path.with_name("dline_codes.txt").write_text("0 127 127 0 7 8 7 31 32 31 63 64 63 119 120 119\n")
    with pytest.raises(dline_check.CheckError, match="dline_codes.txt"):
        dline_check.check(path)


SHORT_TEXT = " ".join(map(str, BOUNDARY))


@pytest.mark.parametrize("text", [SHORT_TEXT.replace(" 3 4 ", " 4 3 "), SHORT_TEXT + " 0", SHORT_TEXT.rsplit(" ", 1)[0],
                                  SHORT_TEXT.replace(" 5 ", " x "), ""])
def test_short_deck_garbled_codes_fail(short, tmp_path, text):
    _, source = short
    path = copy(source, tmp_path / "w.txt")
    path.with_name("dline_codes.txt").write_text(text)
    with pytest.raises(dline_check.CheckError):
        dline_check.check(path)


def test_short_deck_command_prints_figures(short, tmp_path):
    _, source = short
    copy(source, tmp_path / "dline_waves.txt")
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "boundary_edge_errors = 0" in done.stdout
    assert "\nstep_max_ps = 20" in done.stdout
    assert "table_residual_ps = " in done.stdout
    assert "word_edge_errors" not in done.stdout
