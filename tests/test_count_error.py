import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("count_error", ROOT / "benches" / "count_error.py")
count_error = importlib.util.module_from_spec(spec)
spec.loader.exec_module(count_error)

PERIOD = 50e-6
STEP = 0.25e-6
VDD = 1.8


def modulator(vbe=0.65, dvbe=0.05, start=4, clocks=120, halve_swing=False, invert=False, resets=1):
    """An ideal first-order charge balance sampled like the deck's wrdata."""
    time = np.arange(0, (start + clocks) * PERIOD, STEP)
    waves = {name: np.zeros_like(time) for name in count_error.COLUMNS}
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
        waves["outp"][phi2] = 0.7 + 1e-3 * state / 2
        waves["outn"][phi2] = 0.7 - 1e-3 * state / 2
        decision = state > 0
    return waves


def write(path, waves, names=count_error.COLUMNS):
    table = np.column_stack([waves[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")


def mu(vbe, dvbe):
    return 13.5 * dvbe / (vbe + 13.5 * dvbe)


def test_known_answer(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    runs = count_error.conversion(count_error.cycles(count_error.read_waveforms(tmp_path / "convert.txt")))
    figures = count_error.count_error(runs)
    assert figures["dvbe_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["vbe_mv"] == pytest.approx(650.0, abs=1e-6)
    assert figures["mu_fe"] == pytest.approx(mu(0.65, 0.05), rel=1e-9)
    assert figures["cycles"] == 107
    assert figures["count_error"] < 1.5


def test_other_temperature_moves_the_ratio(tmp_path):
    write(tmp_path / "sensor.txt", modulator(vbe=0.55, dvbe=0.06))
    runs = count_error.conversion(count_error.cycles(count_error.read_waveforms(tmp_path / "sensor.txt")))
    figures = count_error.count_error(runs)
    assert figures["mu_fe"] == pytest.approx(mu(0.55, 0.06), rel=1e-9)
    assert figures["count_error"] < 1.5


def test_halved_swing_is_caught(tmp_path):
    write(tmp_path / "convert.txt", modulator(halve_swing=True))
    runs = count_error.conversion(count_error.cycles(count_error.read_waveforms(tmp_path / "convert.txt")))
    assert count_error.count_error(runs)["count_error"] > 10


def test_inverted_bitstream_fails(tmp_path):
    write(tmp_path / "convert.txt", modulator(invert=True))
    runs = count_error.conversion(count_error.cycles(count_error.read_waveforms(tmp_path / "convert.txt")))
    with pytest.raises(count_error.WaveformError):
        count_error.count_error(runs)


def test_swapped_emitters_fail(tmp_path):
    waves = modulator()
    waves["e_l"], waves["e_r"] = waves["e_r"].copy(), waves["e_l"].copy()
    write(tmp_path / "convert.txt", waves)
    runs = count_error.conversion(count_error.cycles(count_error.read_waveforms(tmp_path / "convert.txt")))
    with pytest.raises(count_error.WaveformError):
        count_error.count_error(runs)


def test_counting_starts_after_the_last_reset(tmp_path):
    write(tmp_path / "convert.txt", modulator(resets=2))
    records = count_error.cycles(count_error.read_waveforms(tmp_path / "convert.txt"))
    assert len(count_error.conversion(records)) == 107 - 45
    assert len(count_error.conversion(records, 20)) == 20


def test_too_few_cycles_fail(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    records = count_error.cycles(count_error.read_waveforms(tmp_path / "convert.txt"))
    with pytest.raises(count_error.WaveformError):
        count_error.conversion(records, 500)


def test_missing_file_fails(tmp_path, capsys):
    assert count_error.main(["convert", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    names = [name for name in count_error.COLUMNS if name != "e_r"]
    write(tmp_path / "convert.txt", modulator(), names)
    assert count_error.main(["convert", "--folder", str(tmp_path)]) == 1


def test_garbled_value_fails(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    text = (tmp_path / "convert.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "convert.txt").write_text("\n".join(text) + "\n")
    assert count_error.main(["convert", "--folder", str(tmp_path)]) == 1


def test_cut_row_fails(tmp_path):
    write(tmp_path / "convert.txt", modulator())
    text = (tmp_path / "convert.txt").read_text().splitlines()
    text[40] = " ".join(text[40].split()[:-1])
    (tmp_path / "convert.txt").write_text("\n".join(text) + "\n")
    assert count_error.main(["convert", "--folder", str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / "convert.txt", modulator())
    assert count_error.main(["convert", "--folder", str(tmp_path), "--cycles", "100"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cycles"]) == 100
    assert float(printed["count_error"]) < 1.5
