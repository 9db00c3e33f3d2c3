# ==========================================================================
# test_noise.py  known-answer tests of dorms.noise
# ==========================================================================

import math

import numpy as np
import pytest

from dorms import noise

FREQUENCY = np.geomspace(1e3, 1e9, 61)
WHITE = 20e-9


def write_spectrum(path, frequency, *densities):
    columns = []
    for density in densities:
        columns += [frequency, density]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_totals(path, entries):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in entries))


# --------------------------------------------------------------------------
# Integration
# --------------------------------------------------------------------------

def test_white_density_integrates_to_its_rms():
    density = np.full_like(FREQUENCY, WHITE)
    rms = noise.band_rms(FREQUENCY, density, 1e3, 100e6)
    assert rms == pytest.approx(WHITE * math.sqrt(100e6 - 1e3), rel=1e-9)


def test_twice_the_bandwidth_shows():
    density = np.full_like(FREQUENCY, WHITE)
    narrow = noise.band_rms(FREQUENCY, density, 1e3, 50e6)
    wide = noise.band_rms(FREQUENCY, density, 1e3, 100e6)
    assert wide / narrow == pytest.approx(math.sqrt((100e6 - 1e3) / (50e6 - 1e3)), rel=1e-9)
    assert wide / narrow > 1.41


def test_flicker_integrates_to_a_logarithm():
    density = np.sqrt(1e-12 / FREQUENCY)
    power = noise.band_power(FREQUENCY, density, 2e3, 3e7)
    assert power == pytest.approx(1e-12 * math.log(3e7 / 2e3), rel=1e-9)


def test_first_order_low_pass():
    pole = 1e6
    density = WHITE / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    exact = WHITE ** 2 * pole * (math.atan(100e6 / pole) - math.atan(1e3 / pole))
    assert noise.band_power(FREQUENCY, density, 1e3, 100e6) == pytest.approx(exact, rel=0.01)
    assert noise.bandwidth_3db(FREQUENCY, density) == pytest.approx(pole, rel=0.01)


def test_density_between_points_is_a_power_law():
    density = np.sqrt(1e-12 / FREQUENCY)
    assert noise.density_at(FREQUENCY, density, 3e5) == pytest.approx(math.sqrt(1e-12 / 3e5), rel=1e-9)
    with pytest.raises(ValueError):
        noise.density_at(FREQUENCY, density, 2e9)
    with pytest.raises(ValueError):
        noise.band_rms(FREQUENCY, density, 1e3, 2e9)


def test_uncorrelated_part_comes_out():
    total = np.array([5.0, 10.0])
    assert noise.without(total, np.array([3.0, 6.0])) == pytest.approx([4.0, 8.0])
    with pytest.raises(ValueError):
        noise.without(total, np.array([6.0, 6.0]))


# --------------------------------------------------------------------------
# Folding beside a carrier
# --------------------------------------------------------------------------

def test_flat_noise_folds_at_its_own_density():
    density = np.full_like(FREQUENCY, WHITE)
    flat = (FREQUENCY, np.ones_like(FREQUENCY))
    carrier_volts, reading = 0.05, 0.5
    rms = noise.folded_output_rms((FREQUENCY, density), 10e6, carrier_volts, flat, reading)
    expected = reading * WHITE / carrier_volts * math.sqrt(100e6 - 1e3)
    assert rms == pytest.approx(expected, rel=1e-3)

    # twice the carrier halves the relative noise
    half = noise.folded_output_rms((FREQUENCY, density), 10e6, 2 * carrier_volts, flat, reading)
    assert half == pytest.approx(rms / 2, rel=1e-9)


def test_one_sideband_folds_at_one_over_root_two():
    carrier = 10e6
    frequency = np.unique(np.concatenate((FREQUENCY, [carrier * 0.999999, carrier])))
    density = np.where(frequency >= carrier, WHITE, WHITE * 1e-6)
    folded = noise.folded_density(frequency, density, carrier, np.array([1e4, 1e5, 1e6]))
    assert folded == pytest.approx(WHITE / math.sqrt(2), rel=1e-3)


def test_fold_follows_the_loop_transfer():
    density = np.full_like(FREQUENCY, WHITE)
    pole = 0.5e6
    transfer = (FREQUENCY, 1 / np.sqrt(1 + (FREQUENCY / pole) ** 2))
    rms = noise.folded_output_rms((FREQUENCY, density), 10e6, 0.05, transfer, 0.5)
    exact = 0.5 * WHITE / 0.05 * math.sqrt(pole * (math.atan(100e6 / pole) - math.atan(1e3 / pole)))
    assert rms == pytest.approx(exact, rel=0.02)


def test_rppd_ratio():
    temperature, resistance = 27.0, 785.0
    density = math.sqrt(4 * noise.BOLTZMANN * (temperature + noise.KELVIN) * resistance)
    assert noise.rppd_ratio(density, resistance, temperature) == pytest.approx(1.0)
    assert noise.rppd_ratio(density, 2 * resistance, temperature) == pytest.approx(0.5)
    assert noise.rppd_ratio(density / 2, resistance, temperature) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        noise.rppd_ratio(density, float("nan"), temperature)


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def test_spectrum_reads_back(tmp_path):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, FREQUENCY, np.full_like(FREQUENCY, WHITE), np.full_like(FREQUENCY, 2e-12))
    frequency, densities = noise.read_spectrum(path, ["onoise", "inoise"])
    assert frequency == pytest.approx(FREQUENCY)
    assert densities["inoise"][0] == pytest.approx(2e-12)


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "absent.txt", ["onoise"])


def test_garbled_spectrum_raises(tmp_path):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, FREQUENCY, np.full_like(FREQUENCY, WHITE))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-08", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(path, ["onoise"])

    # a missing column, a NaN and a negative density
    write_spectrum(path, FREQUENCY, np.full_like(FREQUENCY, WHITE))
    with pytest.raises(ValueError):
        noise.read_spectrum(path, ["onoise", "inoise"])
    density = np.full_like(FREQUENCY, WHITE)
    density[3] = float("nan")
    write_spectrum(path, FREQUENCY, density)
    with pytest.raises(ValueError):
        noise.read_spectrum(path, ["onoise"])
    density[3] = -WHITE
    write_spectrum(path, FREQUENCY, density)
    with pytest.raises(ValueError):
        noise.read_spectrum(path, ["onoise"])


SUMMARY = [
    ("inoise_total", 1.0e-3),
    ("onoise_total", 5.0e-6),
    ("onoise_total_n.xout.x1.nr1", 9.9e-5),
    ("onoise_total_n.xout.x1.nr1_body thermal noise", 3.0e-6),
    ("onoise_total_n.xout.x1.nr1_end 1 resistance thermal noise", 0.0),
    ("onoise_total_n.xgm.xmta.nsg13_hv_nmos", 4.0e-6),
    ("onoise_total_n.xgm.xmta.nsg13_hv_nmos_flicker", 0.0),
    ("onoise_total_n.xgm.xmta.nsg13_hv_nmos_flicker", 3.0e-6),
    ("onoise_total_n.xgm.xmta.nsg13_hv_nmos_idid", math.sqrt(7.0) * 1e-6),
    ("onoise_total_rl", 0.0),
    ("onoise_total_rl_thermal", 0.0),
]


def test_device_noise_comes_from_its_generators(tmp_path):
    path = tmp_path / "totals.txt"
    write_totals(path, SUMMARY)
    entries = noise.read_totals(path)
    assert noise.total(entries) == pytest.approx(5e-6)
    powers = noise.device_powers(entries)

    # the printed device total of the rppd (9.9e-5) is passed over
    assert math.sqrt(powers["n.xout.x1.nr1"]) == pytest.approx(3e-6)
    assert math.sqrt(powers["n.xgm.xmta.nsg13_hv_nmos"]) == pytest.approx(4e-6)
    assert sum(powers.values()) == pytest.approx(noise.total(entries) ** 2)
    assert noise.unphysical(entries) == []


def test_negative_and_nan_generators_are_reported(tmp_path):
    path = tmp_path / "totals.txt"
    entries = SUMMARY + [("onoise_total_n.xsw.nsg13_hv_nmos", 1e-7),
                         ("onoise_total_n.xsw.nsg13_hv_nmos_idid", -1e-7),
                         ("onoise_total_n.xsw.nsg13_hv_nmos_igig", float("nan"))]
    path.write_text("".join(f"{name} = {value}\n" for name, value in entries))
    found = noise.unphysical(noise.read_totals(path))
    assert found == ["n.xsw.nsg13_hv_nmos_idid", "n.xsw.nsg13_hv_nmos_igig"]

    # they are left out of the device's own figure, which stays finite
    assert noise.device_powers(noise.read_totals(path))["n.xsw.nsg13_hv_nmos"] == 0


def test_missing_or_garbled_summary_raises(tmp_path):
    with pytest.raises(ValueError):
        noise.read_totals(tmp_path / "absent.txt")
    path = tmp_path / "totals.txt"
    path.write_text("onoise_total = 1e-6\nonoise_total_rl 2e-7\n")
    with pytest.raises(ValueError):
        noise.read_totals(path)
    path.write_text("onoise_total_rl = 2e-7\n")
    with pytest.raises(ValueError):
        noise.read_totals(path)
    path.write_text("onoise_total = 1e-6\nonoise_total_rl = 2e-7x\n")
    with pytest.raises(ValueError):
        noise.read_totals(path)


# --------------------------------------------------------------------------
# Contributors
# --------------------------------------------------------------------------

NETLIST = """
.subckt dorms_out IBO VOUT VSS VDDA
X0 IBO IBO g1 g1 sg13_hv_pmos w=14u l=2.8u
X5 g1 IBO IBO g1 sg13_hv_pmos w=14u l=2.8u
X6 VOUT n1 VSS rppd l=9.43u w=3.2u b=0
.ends dorms_out
.subckt dorms_gm INP SQIN IBIAS VSS
XMTA SA IBIAS VSS VSS sg13_hv_nmos w=500u l=2u ng=100 ; tail
XMTB SB IBIAS VSS VSS sg13_hv_nmos w=500u l=2u
+ ng=100
.ends dorms_gm
XOUT IBO VOUT 0 VDDA dorms_out
XGM INP SQIN IBIAS 0 dorms_gm
RL VOUT 0 10meg
"""


def test_contributors_group_fingers_and_rank(tmp_path):
    path = tmp_path / "totals.txt"
    write_totals(path, [
        ("onoise_total", math.sqrt(1 + 4 + 9 + 16 + 0.25) * 1e-6),
        ("onoise_total_n.xout.x0.nsg13_hv_pmos", 1e-6),
        ("onoise_total_n.xout.x0.nsg13_hv_pmos_idid", 1e-6),
        ("onoise_total_n.xout.x5.nsg13_hv_pmos", 2e-6),
        ("onoise_total_n.xout.x5.nsg13_hv_pmos_idid", 2e-6),
        ("onoise_total_n.xgm.xmta.nsg13_hv_nmos", 3e-6),
        ("onoise_total_n.xgm.xmta.nsg13_hv_nmos_idid", 3e-6),
        ("onoise_total_n.xgm.xmtb.nsg13_hv_nmos", 4e-6),
        ("onoise_total_n.xgm.xmtb.nsg13_hv_nmos_idid", 4e-6),
        ("onoise_total_rl", 0.5e-6),
        ("onoise_total_rl_thermal", 0.5e-6),
    ])
    ranked = noise.contributors(noise.read_totals(path), noise.parse_netlist(NETLIST))

    # two fingers of one cascode diode, numbered by the extraction, count as one group
    assert ranked[0][:2] == ("dorms_gm", "sg13_hv_nmos gate IBIAS, channel SB-VSS: XMTB")
    assert ranked[1][:2] == ("dorms_gm", "sg13_hv_nmos gate IBIAS, channel SA-VSS: XMTA")
    assert ranked[2][:2] == ("dorms_out", "sg13_hv_pmos gate IBO, channel IBO-g1")
    assert ranked[2][2] == pytest.approx(math.sqrt(5) * 1e-6)
    assert ranked[2][3] == 2
    assert ranked[3][:2] == ("bench", "RL")
    assert [entry[2] for entry in ranked] == sorted((entry[2] for entry in ranked), reverse=True)
