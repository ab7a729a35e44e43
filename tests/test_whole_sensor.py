import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("whole_sensor", ROOT / "benches" / "whole_sensor.py")
whole_sensor = importlib.util.module_from_spec(spec)
spec.loader.exec_module(whole_sensor)

PERIOD = 50e-6
STEP = 0.25e-6
VDD = 1.8


def modulator(vbe=0.65, dvbe=0.05, start=4, clocks=120, halve_swing=False, invert=False, resets=1):
    """An ideal first-order charge balance sampled like the deck's wrdata."""
    time = np.arange(0, (start + clocks) * PERIOD, STEP)
    waves = {name: np.zeros_like(time) for name in whole_sensor.COLUMNS}
    waves["time"] = time
    state, decision, ones, runs = 0.0, False, 0, 0
    for clock in range(start + clocks):
        k = clock - start
        reset = k < 0 or k == 0 or (resets == 2 and k == 50)
        run = k >= 0 and k % 10 != 0 and not reset
        if reset:
            state, decision = 0.0, False
        applied = decision
        phi1 = (time >= clock * PERIOD) & (time < (clock + 0.5) * PERIOD)
        phi2 = (time >= (clock + 0.5) * PERIOD) & (time < (clock + 1) * PERIOD)
        cycle = phi1 | phi2
        swing = dvbe / 2 if halve_swing else dvbe
        waves["clk"][phi1] = VDD
        waves["run"][cycle] = VDD * run
        waves["int_rst"][cycle] = VDD * reset
        waves["bs"][cycle] = VDD * (applied != invert)
        waves["e_l"][cycle] = vbe
        waves["e_r"][cycle] = vbe + swing
        if run and not applied:
            waves["e_l"][phi2] = vbe + swing
            waves["e_r"][phi2] = vbe
            state += 2 * 27 * dvbe
        elif run:
            state -= 2 * 2 * vbe
        if run:
            runs += 1
            ones += applied
        waves["outp"][phi1] = 0.7
        waves["outn"][phi1] = 0.7
        waves["outp"][phi2] = 0.7 + 0.05 * state / 2
        waves["outn"][phi2] = 0.7 - 0.05 * state / 2
        decision = state > 0
    return waves


def write(path, waves, names=whole_sensor.COLUMNS):
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")


def mu(vbe, dvbe):
    return 13.5 * dvbe / (vbe + 13.5 * dvbe)


def test_known_answer(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    runs = whole_sensor.conversion(whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt")))
    figures = whole_sensor.count_error(runs)
    assert figures["dvbe_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["vbe_mv"] == pytest.approx(650.0, abs=1e-6)
    assert figures["mu_fe"] == pytest.approx(mu(0.65, 0.05), rel=1e-9)
    assert figures["cycles"] == 107
    assert figures["count_error"] < 1.5


def test_other_temperature_moves_the_ratio(tmp_path):
    write(tmp_path / "sensor.txt", modulator(vbe=0.55, dvbe=0.06))
    runs = whole_sensor.conversion(whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "sensor.txt")))
    figures = whole_sensor.count_error(runs)
    assert figures["mu_fe"] == pytest.approx(mu(0.55, 0.06), rel=1e-9)
    assert figures["count_error"] < 1.5


def test_halved_swing_is_caught(tmp_path):
    write(tmp_path / "convert.txt", modulator(halve_swing=True))
    runs = whole_sensor.conversion(whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt")))
    assert whole_sensor.count_error(runs)["count_error"] > 10


def test_inverted_bitstream_fails(tmp_path):
    write(tmp_path / "convert.txt", modulator(invert=True))
    runs = whole_sensor.conversion(whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt")))
    with pytest.raises(whole_sensor.WaveformError):
        whole_sensor.count_error(runs)


def test_swapped_emitters_fail(tmp_path):
    waves = modulator()
    waves["e_l"], waves["e_r"] = waves["e_r"].copy(), waves["e_l"].copy()
    write(tmp_path / "convert.txt", waves)
    runs = whole_sensor.conversion(whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt")))
    with pytest.raises(whole_sensor.WaveformError):
        whole_sensor.count_error(runs)


def test_counting_starts_after_the_last_reset(tmp_path):
    write(tmp_path / "convert.txt", modulator(resets=2))
    records = whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt"))
    assert len(whole_sensor.conversion(records)) == 107 - 45
    assert len(whole_sensor.conversion(records, 20)) == 20


def test_too_few_cycles_fail(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    records = whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt"))
    with pytest.raises(whole_sensor.WaveformError):
        whole_sensor.conversion(records, 500)


def test_missing_file_fails(tmp_path, capsys):
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    names = [name for name in whole_sensor.COLUMNS if name != "e_r"]
    write(tmp_path / "convert.txt", modulator(), names)
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    text = (tmp_path / "convert.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "convert.txt").write_text("\n".join(text) + "\n")
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1


def test_cut_row_fails(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    text = (tmp_path / "convert.txt").read_text().splitlines()
    text[40] = " ".join(text[40].split()[:-1])
    (tmp_path / "convert.txt").write_text("\n".join(text) + "\n")
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1


RUSAGE = """Total analysis time (seconds) = 243.747
Transient analysis time = 242.393
Transient timepoints = 14411
Accepted timepoints = 10428
Rejected timepoints = 3983
Transient iterations = 76328
"""


def ramp(time, events, low=0.0, high=VDD, edge=2e-9):
    """A logic level that starts low and steps at each event time, with linear edges."""
    level = np.full_like(time, low)
    state = low
    for at in sorted(events):
        target = high if state == low else low
        share = np.clip((time - at) / edge, 0, 1)
        level = np.where(time >= at, state + (target - state) * share, level)
        state = target
    return level


def gap_record(clocks=12, early_bs=(), late_swap=(), stop_after=None):
    """Edges of the clock generator's order, bs toggling every clock, swap in every other phi2."""
    events = {name: [] for name in whole_sensor.EDGE_COLUMNS[1:]}
    bs = False
    for clock in range(clocks):
        start = clock * PERIOD
        half = start + PERIOD / 2
        events["clk"] += [start, half]
        running = stop_after is None or clock < stop_after
        if running:
            events["phi2e"] += [start + 100e-9, half + 200e-9]
            events["phi2"] += [start + 400e-9, half + 210e-9]
            events["phi1"] += [start + 700e-9, half + 50e-9]
        events["ckc"] += [start + 500e-9, half + 60e-9]
        events["strobe"] += [start + 150e-9, start + 250e-9]
        bs = not bs
        events["bs"].append(start + (300e-9 if clock in early_bs else 520e-9))
        if not bs and running:
            swap_end = start + PERIOD + (50e-9 if clock in late_swap else 405e-9)
            events["swap"] += [half + 220e-9, swap_end]
    marks = np.concatenate([np.array(times) + offset for times in events.values() if times
                            for offset in (-1e-9, 0, 1e-9, 2e-9, 3e-9)])
    time = np.unique(np.round(np.concatenate([np.arange(0, clocks * PERIOD, STEP), marks]), 12))
    time = time[(time >= 0) & (time < clocks * PERIOD)]
    waves = {"time": time}
    for name, times in events.items():
        if name == "plates":
            continue
        starts_high = name in ("phi2", "phi2e")
        waves[name] = ramp(time, times, high=0 if starts_high else VDD, low=VDD if starts_high else 0)
    waves["plates"] = np.zeros_like(time)
    return waves


def strobes_of(records, late=()):
    """One strobe 200 ns into each clock, reading the output that ended the clock before."""
    times = np.array([r["start"] + (30e-6 if k in late else 200e-9) for k, r in enumerate(records)])
    plates = np.array([0.0] + [r["vo"] for r in records[:-1]])
    return times, plates


def test_ideal_modulator_decides_right(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    records = whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt"))
    assert whole_sensor.decision_errors(records, *strobes_of(records)) == 0


def test_inverted_decisions_are_counted(tmp_path):
    write(tmp_path / "convert.txt", modulator(invert=True))
    records = whole_sensor.cycles(whole_sensor.read_waveforms(tmp_path / "convert.txt"))
    runs = [r for r in records if r["run"]]
    assert whole_sensor.decision_errors(records, *strobes_of(records)) > 0.8 * len(runs)


def flipped_records():
    return [{"start": k * PERIOD, "fall": (k + 0.5) * PERIOD, "run": True, "vo": vo, "bs": bs}
            for k, (vo, bs) in enumerate([(0.10, False), (-0.02, True), (0.07, False),
                                          (0.05, False), (-0.003, True)])]


def test_one_flipped_decision_counts_once():
    records = flipped_records()
    assert whole_sensor.decision_errors(records, *strobes_of(records)) == 1
    records[3]["bs"] = True
    assert whole_sensor.decision_errors(records, *strobes_of(records)) == 0


def test_small_plate_difference_is_not_judged():
    records = flipped_records()
    times, plates = strobes_of(records)
    plates[3] = 0.004
    assert whole_sensor.decision_errors(records, times, plates) == 0


def test_missing_strobe_fails():
    records = flipped_records()
    with pytest.raises(whole_sensor.WaveformError):
        whole_sensor.decision_errors(records, *strobes_of(records, late=(2,)))


def test_plates_read_before_the_kick():
    time = np.arange(0, 2e-6, 1e-9)
    edges = {"time": time, "clk": np.full_like(time, VDD),
             "strobe": ramp(time, [1e-6], edge=20e-9),
             "plates": np.where(time < 1.01e-6, -0.003, 0.2)}
    starts, plates = whole_sensor.strobe_inputs(edges)
    assert starts == pytest.approx([1e-6 + 4e-9], abs=1e-10)
    assert plates == pytest.approx([-0.003])


def test_clean_gap_order():
    assert whole_sensor.gap_order_errors(gap_record()) == 0


def test_early_bs_counts_its_clocks():
    assert whole_sensor.gap_order_errors(gap_record(early_bs=(3, 7))) == 2


def test_swap_undone_inside_integration_counts():
    assert whole_sensor.gap_order_errors(gap_record(late_swap=(3, 5, 9))) == 3


def test_stopped_clock_generator_fails():
    with pytest.raises(whole_sensor.WaveformError):
        whole_sensor.gap_order_errors(gap_record(stop_after=5))


def test_run_cost_known_answer():
    cost = whole_sensor.run_cost(RUSAGE, 20)
    assert cost["cpu_s_per_clock"] == pytest.approx(12.11965, rel=1e-5)
    assert cost["timepoints_per_clock"] == pytest.approx(521.4, rel=1e-6)
    assert cost["iterations_per_point"] == pytest.approx(76328 / 14411, rel=1e-9)


@pytest.mark.parametrize("text", [
    RUSAGE.replace("Transient iterations = 76328\n", ""),
    RUSAGE + "Transient analysis time = 12.0\n",
    RUSAGE.replace("= 10428", "= many"),
])
def test_run_cost_needs_every_line_once(text):
    with pytest.raises(whole_sensor.WaveformError):
        whole_sensor.run_cost(text, 20)


def plates_of(waves, edges):
    """The output that ended the clock before, seen on the plates through each clock."""
    before = np.floor(edges["time"] / PERIOD) * PERIOD - whole_sensor.SETTLED
    return np.interp(before, waves["time"], waves["outp"] - waves["outn"])


def write_run(folder, waves=None, edges=None, log=RUSAGE):
    waves = modulator() if waves is None else waves
    write(folder / "convert.txt", waves)
    if edges is None:
        edges = gap_record(clocks=124)
        edges["plates"] = plates_of(waves, edges)
    write(folder / "convert_edges.txt", edges, whole_sensor.EDGE_COLUMNS)
    if log is not None:
        (folder / "run.log").write_text("ngspice output\n" + log)


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert whole_sensor.main(["convert", "--folder", str(tmp_path), "--cycles", "100"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cycles"]) == 100
    assert float(printed["count_error"]) < 1.5
    assert float(printed["gap_order_errors"]) == 0
    assert float(printed["decision_errors"]) == 0
    assert float(printed["cpu_s_per_clock"]) == pytest.approx(242.393 / 124, rel=1e-3)


def test_main_fails_without_edges(tmp_path):
    write_run(tmp_path)
    (tmp_path / "convert_edges.txt").unlink()
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1


def test_main_fails_on_garbled_edges(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "convert_edges.txt").read_text().splitlines()
    text[30] = text[30].replace("e", "x", 1)
    (tmp_path / "convert_edges.txt").write_text("\n".join(text) + "\n")
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1


def test_main_fails_without_run_log(tmp_path):
    write_run(tmp_path, log=None)
    assert whole_sensor.main(["convert", "--folder", str(tmp_path)]) == 1
