import numpy
import pytest

from jambit.core import ngspice
from jambit.core.errors import DescriptionError
from jambit.study import devices, section

VDD = 1.8
DROP = 0.27
SECTION = section.Section("low", 2.0, 1.0, 3)


# ON-RESISTANCE AGAINST NGSPICE

def _ngspice_ohm(temps):
    jobs = []
    for temp in temps:
        lines = [f"VDD vdd 0 {VDD:g}", f"VTOP top 0 {VDD - DROP:g}"]
        lines += SECTION.lines("top", "0", "vdd")
        commands = ["op", "let section_ua = i(VTOP) * 1e6", "print section_ua"]
        jobs.append(ngspice.Job(f"section {temp:g} C", "\n".join(lines), "\n".join(commands),
                                ("section_ua",), corner="tt", temp=temp))
    return [DROP / (result.values["section_ua"] * 1e-6)
            for result in ngspice.run_many(jobs, workers=2)]


def test_on_resistance_of_the_fits_is_within_10_percent_of_ngspice():
    temps = (-40.0, 125.0)
    simulated = _ngspice_ohm(temps)
    for temp, ohm in zip(temps, simulated):
        fitted = float(section.on_ohm(SECTION, devices.load_point("tt", temp), VDD, DROP))
        assert fitted == pytest.approx(ohm, rel=0.10), temp
    # the section's resistance rises with temperature, which the VPC source relies on
    assert simulated[1] > simulated[0]


# LADDER BELOW THE SECTION

def test_top_level_carries_the_ladder_current():
    models = devices.load_point("tt", 25.0)
    top = float(section.top_level(SECTION, models, VDD, 13e3))
    assert float(section.current(SECTION, models, VDD, top)) == pytest.approx(top / 13e3,
                                                                              rel=1e-5)
    assert float(section.share(SECTION, models, VDD, 13e3)) == pytest.approx((VDD - top) / VDD)


def test_more_fingers_take_a_smaller_share():
    models = devices.load_point("tt", 25.0)
    shares = [float(section.share(section.Section("low", 2.0, 1.0, n), models, VDD, 13e3))
              for n in (1, 2, 4)]
    assert shares[0] > shares[1] > shares[2] > 0


def test_small_signal_resistance_near_the_on_resistance():
    models = devices.load_point("tt", 25.0)
    slope = float(section.slope_ohm(SECTION, models, VDD, VDD - 0.05))
    assert slope == pytest.approx(float(section.on_ohm(SECTION, models, VDD, 0.05)), rel=0.1)


# REFUSALS

def test_missing_fitted_model_is_refused():
    models = dict(devices.load_point("tt", 25.0))
    del models[SECTION.model]
    with pytest.raises(DescriptionError, match="no fitted model for sky130_fd_pr__pfet_01v8_lvt"):
        section.on_ohm(SECTION, models, VDD, DROP)


@pytest.mark.parametrize("flavour, w, l, fingers", [
    ("low", 2.0, 1.0, 0),
    ("low", 2.0, 1.0, 1.5),
    ("low", 2.0, 1.0, True),
    ("low", 2.0, 0.15, 3),  # below the lvt pfet's 0.35 um
    ("low", 0.0, 1.0, 3),
    ("ultra", 2.0, 1.0, 3),
])
def test_bad_section_is_refused(flavour, w, l, fingers):
    with pytest.raises(DescriptionError):
        section.Section(flavour, w, l, fingers)


@pytest.mark.parametrize("w, l", [(3.0, 1.0), (2.0, 2.0)])
def test_finger_outside_the_fits_is_refused(w, l):
    with pytest.raises(DescriptionError, match="outside the fits"):
        section.check_fit(section.Section("low", w, l, 2), devices.load_point("tt", 25.0))


def test_resistance_without_a_drop_is_refused():
    with pytest.raises(ValueError):
        section.on_ohm(SECTION, devices.load_point("tt", 25.0), VDD, numpy.array([0.1, 0.0]))
