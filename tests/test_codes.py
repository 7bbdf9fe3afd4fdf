import numpy as np
import pytest

from menkap import codes

VDD, VREF = 1.8, 1.2
LSB = 2 * VREF / 1024


def test_ideal_code_known_points():
    assert codes.ideal_code(0.0, VREF) == 512
    assert codes.ideal_code(LSB * 1.01, VREF) == 513
    assert codes.ideal_code(-LSB * 0.01, VREF) == 511
    assert codes.ideal_code(0.6, VREF) == 768
    assert codes.ideal_code(-0.6, VREF) == 256
    assert codes.ideal_code(5.0, VREF) == 1023 and codes.ideal_code(-5.0, VREF) == 0


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    wave = np.abs(((time + 1) % 2) - 1)  # triangle, rising from 0 at t = 0
    assert codes.crossings(time, wave, 0.5) == pytest.approx([0.5, 2.5])
    assert codes.crossings(time, wave, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def synthetic_run(wanted, inputs, offset=0):
    """A run that samples inputs[k] at 2 + 5k us and shows wanted[k] at valid from 4.7 + 5k us."""
    time = np.arange(0, 5e-6 * len(wanted) + 1e-6, 5e-9)
    data = {"time": time, "v(valid)": np.zeros_like(time), "v(xdut.reset_top)": np.zeros_like(time)}
    data["v(vinp)"] = 0.6 + np.interp(time, 2e-6 + 5e-6 * np.arange(len(inputs)), inputs) / 2
    data["v(vinn)"] = 1.2 - data["v(vinp)"]
    bits = np.zeros((10, len(time)))
    for k, code in enumerate(wanted):
        start = 5e-6 * k
        data["v(xdut.reset_top)"][(time >= start) & (time < start + 2e-6)] = VDD
        shown = (time >= start + 4.7e-6) & (time < start + 5e-6)
        data["v(valid)"][shown] = VDD
        later = time >= start + 4.7e-6
        for bit in range(10):
            bits[bit][later] = VDD * ((code + offset) >> bit & 1)
    data.update({f"v(code{bit})": bits[bit] for bit in range(10)})
    return data


def test_conversions_read_codes_and_inputs():
    inputs = [-0.9, -0.3, 0.2, 0.7]
    wanted = [codes.ideal_code(v, VREF) for v in inputs]
    found = codes.conversions(synthetic_run(wanted, inputs), VDD, VREF)
    assert [code for *_, code in found] == wanted
    assert [differential for _, _, differential, _ in found] == pytest.approx(inputs, abs=1e-3)
    assert [instant for _, instant, _, _ in found] == pytest.approx([2e-6 + 5e-6 * k for k in range(4)], abs=1e-8)


def test_ramp_error_removes_the_mean_and_takes_the_worst():
    inputs = list(np.linspace(-1.0, 1.0, 9))
    ideal = [codes.ideal_code(v, VREF) for v in inputs]
    # The first code is discarded, so its 40 LSB never counts
    for shifted, expected in (([40, 3, 3, 3, 3, 3, 3, 3, 6], 6 - 27 / 8), ([40, 6, 3, 3, 3, 3, 3, 3, 0], 3.0)):
        found = codes.conversions(synthetic_run([c + s for c, s in zip(ideal, shifted)], inputs), VDD, VREF)
        worst, errors = codes.ramp_error(found, VREF)
        assert worst == pytest.approx(expected)
    with pytest.raises(codes.RunError):
        codes.ramp_error(found[:5], VREF)


def test_wake_time_takes_the_first_code_after_which_all_hold():
    inputs = [0.5, -0.8, 0.1, 0.9, -0.4, 0.7]
    ideal = [codes.ideal_code(v, VREF) for v in inputs]
    run = [c + e for c, e in zip(ideal, [40, 3, 0, 1, 0, 0])]
    found = codes.conversions(synthetic_run(run, inputs), VDD, VREF)
    wake, _ = codes.wake_time(found, VREF, release=0.0, stop=30e-6)
    assert wake == pytest.approx(found[2][0])


def test_stuck_converter_gives_the_run_length():
    inputs = [0.5, -0.8, 0.1, 0.9, -0.4, 0.7]
    found = codes.conversions(synthetic_run([600] * 6, inputs), VDD, VREF)
    wake, _ = codes.wake_time(found, VREF, release=1e-6, stop=30e-6)
    assert wake == pytest.approx(29e-6)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(codes.RunError):
        codes.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(valid)\n0 0\n1e-9 oops\n")
    with pytest.raises(codes.RunError):
        codes.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(valid)\n0 0\n1e-9 1.8\n")
    with pytest.raises(codes.RunError):
        codes.conversions(codes.read_wrdata(short), VDD, VREF)
    assert codes.main(["convert", str(garbled), "--vdd", "1.8", "--vref", "1.2"]) == 1


def latch_run(delays, window=150e-9, step=0.1e-9):
    """A strobe every 312.5 ns; the latch outputs split linearly over 1 ns after each given delay."""
    time = np.arange(0, 312.5e-9 * len(delays) + 100e-9, step)
    strobe, la, lb = np.zeros_like(time), np.full_like(time, VDD), np.full_like(time, VDD)
    for k, delay in enumerate(delays):
        rise = 20e-9 + 312.5e-9 * k
        on = (time >= rise) & (time < rise + window)
        strobe[on] = VDD
        fall = np.clip((time - rise - delay) / 1e-9, 0, 1) * VDD
        falling = la if k % 2 else lb  # the other side falls on every other decision
        falling[on] = VDD - fall[on]
    return {"time": time, "v(xdut.strobe)": strobe, "v(xdut.xcomparator.la)": la, "v(xdut.xcomparator.lb)": lb}


def test_decision_times_known_delays():
    # Each split reaches VDD/2 half a nanosecond after it starts
    found = codes.decision_times(latch_run([4e-9, 9e-9, 2e-9]), VDD)
    assert found == pytest.approx([4.5e-9, 9.5e-9, 2.5e-9], abs=0.15e-9)
    assert codes.decision_times(latch_run([9e-9, 2e-9]), VDD).max() == pytest.approx(9.5e-9, abs=0.15e-9)


def test_undecided_latch_counts_the_whole_window():
    found = codes.decision_times(latch_run([3e-9, 400e-9]), VDD)
    assert found[0] == pytest.approx(3.5e-9, abs=0.15e-9)
    assert found[1] == pytest.approx(150e-9, abs=0.15e-9)


def test_decision_times_need_the_latch():
    data = latch_run([3e-9])
    del data["v(xdut.xcomparator.lb)"]
    with pytest.raises(codes.RunError, match="lb"):
        codes.decision_times(data, VDD)
    flat = latch_run([3e-9])
    flat["v(xdut.strobe)"][:] = 0
    with pytest.raises(codes.RunError, match="never rose"):
        codes.decision_times(flat, VDD)
