import pathlib
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from luaten import rf

CASES = pathlib.Path(__file__).parent / "cases"


def run_pad(folder, lead1=0, lead2=0):
    deck = (CASES / "attenuator.sp").read_text().replace("lead1=0 lead2=0", f"lead1={lead1} lead2={lead2}")
    (folder / "pad.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "forward.txt", folder / "reverse.txt", folder / "noise.txt"


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    return run_pad(tmp_path_factory.mktemp("pad"))


@pytest.fixture(scope="module")
def lopsided_pad(tmp_path_factory):
    return run_pad(tmp_path_factory.mktemp("lopsided"), lead2=30)


@pytest.fixture(scope="module")
def turned_pad(tmp_path_factory):
    return run_pad(tmp_path_factory.mktemp("turned"), lead1=30)


def network(s21, s11=None, s22=None, s12=None, start=1e9, stop=60e9):
    s21 = np.asarray(s21, complex)
    zeros = np.full_like(s21, 1e-6)
    s = np.stack([np.stack([zeros if s11 is None else s11, zeros if s12 is None else s12], -1),
                  np.stack([s21, zeros if s22 is None else s22], -1)], -2)
    return skrf.Network(frequency=skrf.Frequency(start, stop, s21.size, unit="hz"), s=s, z0=50)


def test_pad_of_10_db(pad):
    forward, reverse, noise = pad
    figures = rf.figures(rf.two_port(forward, reverse), *rf.noise_figure_db(noise))
    assert figures["s21_min_db"] == pytest.approx(-10, abs=0.05)
    assert figures["s21_32g_db"] == pytest.approx(-10, abs=0.05)
    assert figures["nf_max_db"] == pytest.approx(10, abs=0.05)
    assert figures["s11_max_db"] < -40
    assert figures["delta_max"] == pytest.approx(0.1, rel=0.01)
    assert figures["k_min"] == pytest.approx((1 + 0.1**2) / (2 * 0.1), rel=0.01)


def test_swapped_ports(lopsided_pad, turned_pad):
    straight = rf.two_port(*lopsided_pad[:2])
    swapped = rf.two_port(*turned_pad[:2])
    assert abs(straight.s[0, 0, 0] - straight.s[0, 1, 1]) > 0.05
    np.testing.assert_allclose(swapped.s[:, 0, 0], straight.s[:, 1, 1])
    np.testing.assert_allclose(swapped.s[:, 1, 1], straight.s[:, 0, 0])
    np.testing.assert_allclose(swapped.s[:, 1, 0], straight.s[:, 0, 1])


def test_lopsided_pad_loses_more(lopsided_pad):
    forward, reverse, noise = lopsided_pad
    figures = rf.figures(rf.two_port(forward, reverse), *rf.noise_figure_db(noise))
    assert figures["s21_min_db"] < -10.5
    assert figures["nf_max_db"] > 10.5


@pytest.mark.parametrize("rising", [True, False])
def test_worst_gain_and_match_in_both_orders(rising):
    count = 119
    ramp = np.linspace(0.5, 0.9, count)
    if not rising:
        ramp = ramp[::-1]
    frequency = np.linspace(1e9, 60e9, count)
    band = (frequency >= 24e9) & (frequency <= 40e9)
    figures = rf.figures(network(10 * ramp, s11=ramp / 2, s22=ramp / 3, s12=ramp / 100), frequency, 3 + ramp)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(10 * ramp[band].min()))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(ramp[band].max() / 2))
    assert figures["nf_max_db"] == pytest.approx(3 + ramp[band].max())
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(ramp[band].max() / 3))
    assert figures["s21_ripple_db"] == pytest.approx(10 * np.log10(ramp[band].max() / ramp[band].min()))


@pytest.mark.parametrize("rising", [True, False])
def test_worst_stability_in_both_orders(rising):
    count = 119
    reverse = np.linspace(0.01, 0.2, count)
    if not rising:
        reverse = reverse[::-1]
    sample = network(np.full(count, 5.0), s11=np.full(count, 0.3), s22=np.full(count, 0.3), s12=reverse)
    k = sample.stability
    assert figures_of(sample)["k_min"] == pytest.approx(k.min())
    assert figures_of(sample)["delta_max"] == pytest.approx(rf.delta(sample).max())


def figures_of(sample):
    return rf.figures(sample, sample.f, np.zeros(sample.f.size))


def test_truncated_line_fails():
    with pytest.raises(ValueError, match="does not have 5 columns"):
        rf.read_table(CASES / "truncated_forward.txt", rf.PORT_COLUMNS)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        rf.noise_figure_db(CASES / "garbled_noise.txt")


def test_wrong_header_fails():
    with pytest.raises(ValueError, match="expected the columns"):
        rf.noise_figure_db(CASES / "wrong_header_noise.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        rf.noise_figure_db(tmp_path / "noise.txt")


def test_sweep_short_of_the_band_fails():
    with pytest.raises(ValueError, match="does not cover"):
        rf.figures(network(np.full(20, 2.0), stop=30e9), np.linspace(1e9, 30e9, 20), np.zeros(20))


def test_stability_alone_of_the_pad(pad):
    figures = rf.stability_figures(rf.two_port(*pad[:2]))
    assert figures["delta_max"] == pytest.approx(0.1, rel=0.01)
    assert figures["k_min"] == pytest.approx((1 + 0.1**2) / (2 * 0.1), rel=0.01)


def test_stability_short_of_60_ghz_fails():
    with pytest.raises(ValueError, match="does not cover"):
        rf.stability_figures(network(np.full(20, 2.0), stop=50e9))


def write_runs(folder, stem, sample):
    """The two AC runs of a bench deck that would give this network, in its wrdata format."""
    incident = rf.SOURCE_VOLTS / 2
    header = " ".join(rf.PORT_COLUMNS)
    s = sample.s
    for name, v1, v2 in (("forward", 1 + s[:, 0, 0], s[:, 1, 0]), ("reverse", s[:, 0, 1], 1 + s[:, 1, 1])):
        rows = [header] + [f"{f:.10e} {a.real * incident:.10e} {a.imag * incident:.10e} "
                           f"{b.real * incident:.10e} {b.imag * incident:.10e}" for f, a, b in zip(sample.f, v1, v2)]
        (folder / f"{stem}_{name}.txt").write_text("\n".join(rows) + "\n")


def wide(s21, s11=0.3, s22=0.3, s12=0.01, count=361):
    frequency = np.geomspace(50e6, 200e9, count)
    full = np.full(count, 1.0)
    s = np.stack([np.stack([s11 * full, s12 * full], -1), np.stack([s21 * full, s22 * full], -1)], -2).astype(complex)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def rollett(s11, s22, s12, s21):
    delta = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21))


def sweep_folder(folder, worst_case, worst_index, count=361):
    """Every case of the sweep at K of about 25, with one case dipping at one frequency."""
    for name, stem in rf.sweep_cases():
        sample = wide(2.0)
        if name == worst_case:
            s12 = np.full(count, 0.01, complex)
            s12[worst_index] = 0.3
            s = sample.s.copy()
            s[:, 0, 1] = s12
            sample = skrf.Network(frequency=sample.frequency, s=s, z0=50)
        write_runs(folder, stem, sample)


@pytest.mark.parametrize("worst_case", ["nominal", "strap_double"])
def test_sweep_finds_the_worst_case_and_frequency(tmp_path, worst_case):
    sweep_folder(tmp_path, worst_case, 250)
    figures, k_case, delta_case = rf.sweep_figures(tmp_path)
    frequency = np.geomspace(50e6, 200e9, 361)[250]
    assert k_case == worst_case and delta_case == worst_case
    assert figures["stability_sweep_k_min"] == pytest.approx(rollett(0.3, 0.3, 0.3, 2.0), rel=1e-6)
    assert figures["stability_sweep_k_ghz"] == pytest.approx(frequency / 1e9, rel=1e-6)
    assert figures["stability_sweep_delta_max"] == pytest.approx(abs(0.09 - 0.6), rel=1e-6)
    assert figures[f"sweep_k_{worst_case}"] == figures["stability_sweep_k_min"]
    assert figures["sweep_k_bus_half"] == pytest.approx(rollett(0.3, 0.3, 0.01, 2.0), rel=1e-6)


def test_sweep_names_every_group_both_ways():
    names = [name for name, _ in rf.sweep_cases()]
    assert names[0] == "nominal" and len(names) == 1 + 2 * len(rf.SWEEP_SCALES)
    assert "package_half" in names and "package_double" in names and "emitter_half" in names


def test_sweep_with_a_case_missing_fails(tmp_path):
    sweep_folder(tmp_path, "nominal", 100)
    (tmp_path / "sweep_bus_scale_2_reverse.txt").unlink()
    with pytest.raises(ValueError, match="No such file"):
        rf.sweep_figures(tmp_path)


def test_sweep_short_of_200_ghz_fails(tmp_path):
    for _, stem in rf.sweep_cases():
        write_runs(tmp_path, stem, network(np.full(60, 2.0), stop=60e9))
    with pytest.raises(ValueError, match="does not cover"):
        rf.sweep_figures(tmp_path)


def test_board_figures_known_answer():
    sample = wide(4.0, s11=0.4, s22=0.2, s12=0.02)
    figures = rf.board_figures(sample)
    assert figures["s11_board_max_db"] == pytest.approx(20 * np.log10(0.4))
    assert figures["k_board_min"] == pytest.approx(rollett(0.4, 0.2, 0.02, 4.0))
    assert figures["delta_board_max"] == pytest.approx(abs(0.08 - 0.08))

