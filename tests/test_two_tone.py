# ==============================================================================
# test_two_tone.py   two-tone products, slopes and intercept
# ==============================================================================
import csv

import numpy as np
import pytest

from aboardmix import MeasurementError, two_tone
from aboardmix.spectrum import available_emf, dbm
from aboardmix.two_tone import Point, Products, evaluate, measure, measure_run

from raw_writer import write_raw


def mixer(p_in, iip3=2.0, gain_db=7.0, frf=5e9, fsep=50e6, fif=200e6, quadratic=0.0,
          second=1.0, spur=None, seed=11):
    """RF source EMF and IF port of a memoryless cubic with a known input IP3,
    on an uneven grid of 0.5 to 3 ps steps."""
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.5e-12, 3e-12, size=50000))])
    time = np.append(time[time < 70e-9], 70e-9)

    emf = available_emf(p_in)
    source = emf * np.sin(2 * np.pi * frf * time) + second * emf * np.sin(2 * np.pi * (frf + fsep) * time + 0.7)
    tones = emf * np.cos(2 * np.pi * fif * time + 0.2) + second * emf * np.cos(2 * np.pi * (fif + fsep) * time + 0.9)

    # an IF tone of a1 * EMF offers gain_db over the source
    linear = 10 ** (gain_db / 20) / 2
    cubic = -4 / 3 * linear / available_emf(iip3) ** 2
    output = linear * tones + cubic * tones ** 3 + quadratic * tones ** 2
    output += 1e-9 * generator.standard_normal(time.size)
    if spur is not None:
        frequency, power = spur
        output += np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10)) * np.cos(2 * np.pi * frequency * time)
    return time, output, source


def products(p_in, **options):
    frf = options.get("frf", 5e9)
    fsep = options.get("fsep", 50e6)
    time, output, source = mixer(p_in, **options)
    return measure(time, output, source, frf, 200e6, fsep, prf=p_in)


# ------------------------------------------------------------------------------
# Known cubic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("iip3", [2.0, -6.0])
def test_intercept_of_a_known_cubic(iip3):
    measured = products(-30.0, iip3=iip3)

    # the cubic also compresses each IF tone by 1 - 3 (EMF / EMF at IIP3)^2
    compression = 10 * np.log10(1 - 3 * 10 ** ((-30.0 - iip3) / 10))
    assert measured.p_in == pytest.approx(-30.0, abs=0.01)
    assert measured.fund[0] == pytest.approx(-23.0 + 2 * compression, abs=0.01)
    assert measured.im3[1] == pytest.approx(-23.0 - 2 * (iip3 + 30.0), abs=0.01)
    assert measured.intercepts() == pytest.approx((iip3 + compression, iip3 + compression), abs=0.01)
    assert measured.iip3() == pytest.approx(iip3 + compression, abs=0.01)
    assert measured.floor < measured.im3[0] - 60


def test_two_levels_give_cubic_slopes_and_the_lower_level():
    point = evaluate(5e9, [products(-24.0), products(-30.0)])
    assert point.status == "pass"
    assert point.slope_im3 == pytest.approx((3.0, 3.0), abs=0.02)
    assert point.slope_fund == pytest.approx((1.0, 1.0), abs=0.01)
    assert point.levels[0].p_in == pytest.approx(-30.0, abs=0.01)
    assert point.iip3() == pytest.approx(2.0, abs=0.05)


def test_second_order_products_on_im3_fail_the_slope():
    # at 100 MHz the IM3 products share 100 and 400 MHz with the IF's own
    # difference and second harmonic
    levels = [products(level, fsep=100e6, quadratic=0.3) for level in (-30.0, -24.0)]
    point = evaluate(5e9, levels)
    assert point.status == "fail"
    assert any("IM3 slope" in problem for problem in point.problems)
    assert not 2.7 <= point.worst_slope_im3() <= 3.3


def test_im3_near_the_floor_fails_the_point():
    levels = [products(level, spur=(175e6, -95.0)) for level in (-30.0, -24.0)]
    point = evaluate(5e9, levels)
    assert point.levels[0].floor == pytest.approx(-95.0, abs=0.1)
    assert point.status == "fail"
    assert any("above the floor" in problem for problem in point.problems)


# ------------------------------------------------------------------------------
# Worst picks, in both orders
# ------------------------------------------------------------------------------

def made(im3, fund=(-23.0, -23.0), p_in=-30.0, floor=-120.0):
    return Products(frf=5e9, fif=200e6, fsep=50e6, p_in=p_in, fund=fund, im3=im3, floor=floor)


def test_the_larger_im3_product_sets_the_intercept():
    assert made((-80.0, -70.0)).iip3() == pytest.approx(-30 + 47 / 2)
    assert made((-70.0, -80.0)).iip3() == pytest.approx(-30 + 47 / 2)
    assert made((-80.0, -70.0)).floor_margin() == pytest.approx(40.0)
    assert made((-70.0, -80.0)).floor_margin() == pytest.approx(40.0)


def test_the_floor_is_the_largest_bin_either_side():
    lower = products(-30.0, spur=(125e6, -130.0))
    upper = products(-30.0, spur=(325e6, -130.0))
    assert lower.floor == pytest.approx(-130.0, abs=0.5)
    assert upper.floor == pytest.approx(-130.0, abs=0.5)


def test_the_slope_furthest_from_nominal_is_kept():
    assert Point(frf=5e9, slope_im3=(2.8, 3.4)).worst_slope_im3() == 3.4
    assert Point(frf=5e9, slope_im3=(3.4, 2.8)).worst_slope_im3() == 3.4
    assert Point(frf=5e9, slope_im3=(3.1, 2.5)).worst_slope_im3() == 2.5
    assert Point(frf=5e9, slope_fund=(0.95, 1.2)).worst_slope_fund() == 1.2
    assert Point(frf=5e9, slope_fund=(1.2, 0.95)).worst_slope_fund() == 1.2


def test_levels_are_sorted_and_each_slope_is_judged():
    low, high = made((-80.0, -80.0)), made((-62.0, -50.0), fund=(-17.0, -17.0), p_in=-24.0)
    for order in ([low, high], [high, low]):
        point = evaluate(5e9, order)
        assert point.levels[0] is low
        assert point.slope_im3 == pytest.approx((3.0, 5.0))
        assert point.problems == ["upper IM3 slope 5.00"]
    high = made((-50.0, -62.0), fund=(-17.0, -17.0), p_in=-24.0)
    assert evaluate(5e9, [high, low]).problems == ["lower IM3 slope 5.00"]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def run(folder, p_in=-30.0, names=("time", "v(if)", "v(rfs)"), **options):
    folder.mkdir(parents=True, exist_ok=True)
    time, output, source = mixer(p_in, **options)
    columns = {"time": time, "v(if)": output, "v(rfs)": source}
    write_raw(folder / "two_tone.raw", "Transient Analysis", list(names), [columns[name] for name in names])
    (folder / "run.sp").write_text(".param prf    = -30\n.param fif    = 200e6\n.param fsep   = 50e6\n"
                                   f".param frf={options.get('frf', 5e9)}\n.param prf={p_in}\n")
    (folder / "cells.spice").write_text("* The cells of bench two_tone\n* rf_balun, extracted by Magic\n"
                                        "* gilbert_core, extracted by Magic\n* bias\n")
    return folder


def test_a_run_without_its_raw_file_or_vector_fails(tmp_path):
    folder = run(tmp_path / "a")
    assert measure_run(folder).iip3() == pytest.approx(2.0, abs=0.05)
    (folder / "two_tone.raw").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        measure_run(folder)
    run(tmp_path / "b", names=("time", "v(rfs)"))
    with pytest.raises(MeasurementError, match="node if"):
        measure_run(tmp_path / "b")


def test_a_level_without_its_second_tone_fails():
    time, output, source = mixer(-30.0, second=0.0)
    with pytest.raises(MeasurementError, match="not a two-tone run"):
        measure(time, output, source, 5e9, 200e6, 50e6)


def test_garbled_conditions_fail():
    time, output, source = mixer(-30.0)
    with pytest.raises(MeasurementError, match="not the -24 dBm"):
        measure(time, output, source, 5e9, 200e6, 50e6, prf=-24.0)
    with pytest.raises(MeasurementError, match="multiples"):
        measure(time, output, source, 5.01e9 + 5e6, 200e6, 50e6)
    keep = time <= 60e-9
    with pytest.raises(MeasurementError, match="shorter"):
        measure(time[keep], output[keep], source[keep], 5e9, 200e6, 50e6)


def test_a_frequency_needs_two_levels_6_db_apart():
    with pytest.raises(MeasurementError, match="1 levels"):
        evaluate(5e9, [made((-80.0, -80.0))])
    with pytest.raises(MeasurementError, match="3.00 dB apart"):
        evaluate(5e9, [made((-80.0, -80.0)), made((-71.0, -71.0), p_in=-27.0)])


# ------------------------------------------------------------------------------
# Post and summary
# ------------------------------------------------------------------------------

def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0])
            for line in text.splitlines() if " = " in line}


def test_post_prints_the_products(tmp_path, monkeypatch, capsys):
    folder = run(tmp_path / "run", p_in=-24.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert two_tone.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["p_in_dbm"] == pytest.approx(-24.0, abs=0.01)
    assert printed["iip3_dbm"] == pytest.approx(2.0, abs=0.05)
    # IF tones at -17 dBm, IM3 2 * (2 + 24) dB below them
    assert printed["im3_low_dbm"] == pytest.approx(-69.0, abs=0.1)
    (folder / "two_tone.raw").unlink()
    assert two_tone.main([]) == 1


def summary_arguments(tmp_path, status=0):
    log = tmp_path / "sim.log"
    log.write_text(f"two_tone tt frf=5000000000.0: iip3_dbm=2\nexit status {status}\n")
    return ["summary", str(tmp_path / "runs"), "--log", str(log), "--record", str(tmp_path / "iip3.md"),
            "--csv", str(tmp_path / "iip3.csv"), "--target", "iip3", "--commit", "abc1234"]


def test_summary_writes_the_record_and_the_csv(tmp_path):
    spec = tmp_path / "runs" / "spec" / "two_tone"
    for frf in (1e9, 8e9):
        for level in (-30.0, -24.0):
            run(spec / f"tt_frf_{frf}_prf_{level}", p_in=level, frf=frf)
    assert two_tone.main(summary_arguments(tmp_path)) == 0

    text = (tmp_path / "iip3.md").read_text()
    assert text.startswith("Made by 'make iip3' at commit abc1234 on ")
    assert "rf_balun and gilbert_core are simulated from their extracted layouts" in text
    assert "exit status 0" in text
    with (tmp_path / "iip3.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert [row["frf_hz"] for row in rows] == ["1000000000", "8000000000"]
    assert all(row["status"] == "pass" for row in rows)
    assert float(rows[0]["iip3_dbm"]) == pytest.approx(2.0, abs=0.05)
    assert float(rows[1]["slope_im3"]) == pytest.approx(3.0, abs=0.02)


def test_summary_keeps_a_failed_point(tmp_path):
    spec = tmp_path / "runs" / "spec" / "two_tone"
    for level in (-30.0, -24.0):
        run(spec / f"tt_frf_1e9_prf_{level}", p_in=level, frf=1e9)
    run(spec / "tt_frf_5e9_prf_-30", p_in=-30.0, frf=5e9)
    broken = run(spec / "tt_frf_5e9_prf_-24", p_in=-24.0, frf=5e9)
    (broken / "two_tone.raw").unlink()
    assert two_tone.main(summary_arguments(tmp_path)) == 1
    with (tmp_path / "iip3.csv").open() as handle:
        rows = {row["frf_hz"]: row for row in csv.DictReader(handle)}
    assert rows["1000000000"]["status"] == "pass"
    assert rows["5000000000"]["status"] == "fail"
    assert rows["5000000000"]["iip3_dbm"] == ""
    assert "raw file" in (tmp_path / "iip3.md").read_text()


def test_summary_fails_on_a_failed_signoff_run_or_no_runs(tmp_path):
    spec = tmp_path / "runs" / "spec" / "two_tone"
    for level in (-30.0, -24.0):
        run(spec / f"tt_frf_1e9_prf_{level}", p_in=level, frf=1e9)
    assert two_tone.main(summary_arguments(tmp_path, status=1)) == 1
    assert "signoff exit status 1" in (tmp_path / "iip3.md").read_text()
    assert two_tone.main(summary_arguments(tmp_path)) == 0

    arguments = summary_arguments(tmp_path)
    (tmp_path / "sim.log").write_text("cut short\n")
    assert two_tone.main(arguments) == 1
    empty = summary_arguments(tmp_path)
    empty[1] = str(tmp_path / "none")
    assert two_tone.main(empty) == 1
