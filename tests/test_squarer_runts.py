"""Known-answer tests of the runt bench's pulse counting."""

import numpy as np
import pytest

from benches import squarer_runts

VDD = 1.8
PERIOD = 1 / 14.481e6
EDGE = 0.2e-9


def clock(time, rows, level=VDD):
    """Trapezoid pulses (start, width) that cross 50% of VDD exactly at start and start + width."""
    value = np.zeros_like(time)
    for start, width in rows:
        rising = np.clip((time - start) / EDGE + 0.5, 0, 1)
        falling = np.clip((start + width - time) / EDGE + 0.5, 0, 1)
        value += level * np.minimum(rising, falling)
    return value


def regular(count, first=PERIOD / 2, duty=0.5):
    return [(first + index * PERIOD, duty * PERIOD) for index in range(count)]


def time_base(count):
    return np.arange(0, (count + 1) * PERIOD, 0.05e-9)


def test_a_clean_clock_has_no_runts():
    time = time_base(20)
    found = squarer_runts.pulses(time, clock(time, regular(20)), VDD)
    assert len(found) == 20
    assert [width for _, width, _ in found] == pytest.approx([PERIOD / 2] * 20, rel=1e-3)
    assert squarer_runts.runt_count(found, PERIOD) == 0


@pytest.mark.parametrize("where", [0, 19], ids=["short_first", "short_last"])
def test_one_short_pulse_is_one_runt(where):
    rows = regular(20)
    rows[where] = (rows[where][0], 0.1 * PERIOD)
    time = time_base(20)
    assert squarer_runts.runt_count(squarer_runts.pulses(time, clock(time, rows), VDD), PERIOD) == 1


def test_the_runt_width_is_forty_percent_of_a_period():
    time = time_base(4)
    for duty, runts in ((0.35, 4), (0.45, 0)):
        found = squarer_runts.pulses(time, clock(time, regular(4, duty=duty)), VDD)
        assert squarer_runts.runt_count(found, PERIOD) == runts


def test_an_excursion_below_half_is_a_runt():
    rows = regular(10)
    time = time_base(12)
    value = clock(time, rows) + clock(time, [(10.5 * PERIOD, 0.3 * PERIOD)], level=0.3 * VDD)
    found = squarer_runts.pulses(time, value, VDD)
    assert len(found) == 11
    assert squarer_runts.runt_count(found, PERIOD) == 1


def test_a_dip_through_half_splits_a_pulse_into_runts():
    time = time_base(4)
    value = clock(time, [(PERIOD, 0.3 * PERIOD), (1.35 * PERIOD, 0.25 * PERIOD)])
    assert squarer_runts.runt_count(squarer_runts.pulses(time, value, VDD), PERIOD) == 2


def test_a_clock_that_ends_high_counts_a_runt():
    time = time_base(4)
    value = clock(time, regular(3) + [(3.5 * PERIOD, 2 * PERIOD)])
    assert squarer_runts.runt_count(squarer_runts.pulses(time, value, VDD), PERIOD) == 1


def test_garbled_waveforms_fail():
    time = time_base(4)
    value = clock(time, regular(4))
    with pytest.raises(ValueError):
        squarer_runts.pulses(time, np.where(time > PERIOD, np.nan, value), VDD)
    with pytest.raises(ValueError):
        squarer_runts.pulses(time[::-1], value, VDD)
    with pytest.raises(ValueError):
        squarer_runts.pulses(time, value[:-1], VDD)
    with pytest.raises(ValueError):
        squarer_runts.pulses(time, value, 0)
    with pytest.raises(ValueError):
        squarer_runts.runt_count([], -PERIOD)


def test_copy_figures_count_early_pulses_and_widths():
    time = time_base(40)
    ready = VDD * ((time > 10.2 * PERIOD) & (time < 30.2 * PERIOD))
    rows = [(3.5 * PERIOD, 0.5 * PERIOD)] + regular(20, first=10.5 * PERIOD, duty=0.48)
    found = squarer_runts.copy_figures(time, ready, clock(time, rows), VDD, PERIOD)
    assert found["before"] == 1
    assert found["runts"] == 0
    assert found["late"] == 0
    assert found["first"] == pytest.approx(0.48, rel=1e-3)


def test_a_gate_that_passes_nothing_fails():
    time = time_base(40)
    ready = VDD * ((time > 10.2 * PERIOD) & (time < 30.2 * PERIOD))
    with pytest.raises(ValueError):
        squarer_runts.copy_figures(time, ready, np.zeros_like(time), VDD, PERIOD)


def test_the_clock_is_clean_after_its_last_runt():
    time = time_base(30)
    rows = regular(5, first=2.5 * PERIOD, duty=0.2) + regular(20, first=7.5 * PERIOD)
    clean = squarer_runts.clean_after(squarer_runts.pulses(time, clock(time, rows), VDD), PERIOD, 2 * PERIOD,
                                      29 * PERIOD)
    assert clean == pytest.approx(5.5 * PERIOD, rel=1e-3)


def synthetic_run(folder, planted=None):
    """A file as the bench writes it: a clean gated clock on every copy, and a runt on one copy if planted."""
    time = np.arange(0, 8e-6, 0.1e-9)
    enable, ready_at, fall_at = 1e-6, 4e-6, 6e-6
    source = 0.25 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    enable_line = VDD * (time > enable)
    bias = np.where(time > enable, 0.8 + 1.0 * np.exp(-(time - enable) / 0.1e-6), VDD)
    starts = np.arange(enable + 0.2e-6, time[-1] - PERIOD, PERIOD)
    internal = clock(time, [(start, PERIOD / 2) for start in starts])
    columns = [time, source, enable_line, bias, internal]
    for copy in range(squarer_runts.COPIES):
        rise, fall = ready_at + copy * PERIOD / 8, fall_at + copy * PERIOD / 8
        rows = [(start, PERIOD / 2) for start in starts if rise + PERIOD / 2 < start < fall]
        if copy == planted:
            rows.append((rows[-1][0] + PERIOD, 0.1 * PERIOD))
        columns += [VDD * ((time > rise) & (time < fall)), clock(time, rows)]
    np.savetxt(folder / "squarer_runts.txt", np.column_stack(columns))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = squarer_runts.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, printed


def test_main_reads_a_clean_run(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path)
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["runt_pulses"] == "0"
    assert printed["pulses_before_ready"] == "0"
    assert float(printed["first_pulse_min_pct"]) == pytest.approx(50, abs=0.5)
    assert float(printed["clock_clean_us"]) == pytest.approx(0.2, abs=0.01)
    # 2% of the 0.8 V final, from a 1 V step with 0.1 us: 0.1 ln(1 / 0.016) us
    assert float(printed["bias_settle_us"]) == pytest.approx(0.1 * np.log(1 / 0.016), abs=0.01)


def test_main_finds_a_planted_runt(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path, planted=3)
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["runt_pulses"] == "1"


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}
    np.savetxt(tmp_path / "squarer_runts.txt", np.zeros((100, 5)))
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}
