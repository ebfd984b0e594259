# ============================================================================
# test_noiseshare.py     Device noise shares from an ngspice breakdown
# ============================================================================

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import noiseshare


def breakdown(mosfets, resistors):
    """A noise2 listing as ngspice prints it, with each device's parts under its total."""
    lines = []
    power = 0.0
    for path, (white, flicker) in mosfets.items():
        value = math.hypot(white, flicker)
        power += value ** 2
        model = f"onoise_total.m.{path}.msky130_fd_pr__nfet_01v8"
        lines += [f"{model} = {value:.10e}", f"{model}.id = {white:.10e}", f"{model}.1overf = {flicker:.10e}"]
    for path, (body, head) in resistors.items():
        power += body ** 2 + head ** 2
        for section, value in (("rbody", body), ("rhead", head)):
            stem = f"onoise_total_r.{path}.{section}"
            lines += [f"{stem} = {value:.10e}", f"{stem}_thermal = {value:.10e}", f"{stem}_1overf = 0.0000000000e+00"]
    lines.insert(0, f"onoise_total = {math.sqrt(power):.10e}")
    return "\n".join(lines) + "\n"


MOSFETS   = {"xdut.xrf.xdet.xm1": (3e-4, 4e-4), "xdut.xchannel.xflt.xmn1a": (1e-4, 0.0)}
RESISTORS = {"xdut.xrf.xdet.xrlp": (2e-4, 1e-4)}

# ============================================================================
# Known answers
# ============================================================================

def test_parts_are_not_counted_twice():
    shares = noiseshare.contributions(breakdown(MOSFETS, RESISTORS))
    assert shares["xdut.xrf.xdet.xm1"] == pytest.approx(5e-4, rel=1e-6)
    assert shares["xdut.xchannel.xflt.xmn1a"] == pytest.approx(1e-4, rel=1e-6)


def test_resistor_sections_add_in_power():
    shares = noiseshare.contributions(breakdown(MOSFETS, RESISTORS))
    assert shares["xdut.xrf.xdet.xrlp"] == pytest.approx(math.hypot(2e-4, 1e-4), rel=1e-6)


def test_shares_reproduce_the_total():
    text = breakdown(MOSFETS, RESISTORS)
    noiseshare.check(noiseshare.contributions(text), noiseshare.total(text))


def test_figure_names_drop_the_instance_and_mark_the_unit():
    assert noiseshare.figure_name("xdut.xrf.xdet.xrlp") == "share_xrf_xdet_xrlp_mv"

def test_comparator_noise_keeps_its_own_devices_and_divides_by_gain():
    shares = {"xdut.xdecide.xcmp.x1": 3e-4, "xdut.xdecide.xdac.x2": 4e-4, "xdut.xchannel.xflt.x3": 9e-4}
    assert noiseshare.comparator_noise(shares, 4.0) == pytest.approx(5e-4 / 4.0, rel=1e-9)


def test_gain_is_read_from_the_log():
    assert noiseshare.gain("preamp_gain = 3.9500000e+00\n") == pytest.approx(3.95)

# ============================================================================
# Ordering
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_largest_comes_first_in_either_order(order):
    shares = dict(list({"a": 1e-4, "b": 3e-4, "c": 2e-4}.items())[::order])
    assert [name for name, _ in noiseshare.largest(shares, 2)] == ["b", "c"]

# ============================================================================
# Bad input
# ============================================================================

def test_missing_breakdown_fails():
    with pytest.raises(noiseshare.NoiseLogError):
        noiseshare.contributions("onoise_total = 1e-3\n")


def test_missing_total_fails():
    text = breakdown(MOSFETS, RESISTORS).replace("onoise_total =", "garbled =")
    with pytest.raises(noiseshare.NoiseLogError):
        noiseshare.total(text)


def test_shares_that_do_not_add_up_fail():
    text = breakdown(MOSFETS, RESISTORS)
    whole = noiseshare.total(text)
    with pytest.raises(noiseshare.NoiseLogError):
        noiseshare.check(noiseshare.contributions(text), 2 * whole)


def test_missing_gain_fails():
    with pytest.raises(noiseshare.NoiseLogError):
        noiseshare.gain("gain = 3.9\n")


def test_gain_of_zero_fails():
    with pytest.raises(noiseshare.NoiseLogError):
        noiseshare.gain("preamp_gain = 0.0\n")


def test_comparator_noise_without_its_devices_fails():
    with pytest.raises(noiseshare.NoiseLogError):
        noiseshare.comparator_noise({"xdut.xchannel.xflt.x3": 9e-4}, 4.0)
