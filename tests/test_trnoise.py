import math
import shutil
import time

import numpy as np
import pytest

from rajcellsizer import offset, spice

BOLTZMANN = 1.380649e-23
TEMPERATURE = 27.0
KELVIN = TEMPERATURE + 273.15
RESISTANCE = 100e3
CAPACITANCES = (10e-15, 40e-15)
# the noise step against RC, kept off round ratios
STEPS_PER_RC = 40.3
SETTLE_RC = 10
LENGTH_RC = 3000
BLOCK_RC = 50
LIMIT = 4.0
# trnoise interpolates between its values, trrandom holds each for a step
SOURCES = {"trnoise": "trnoise({amplitude:.9g} {step:.9g} 0 0)",
           "trrandom": "trrandom(2 {step:.9g} 0 {amplitude:.9g} 0)"}
# trnoise in ngspice 45 draws a new sequence on every run, whatever setseed,
# rndseed or .option seed say, so its figures are a printed score and gate
# nothing; the bench's trrandom repeats under setseed
GATED = ["trrandom"]


# The rule offset.py sizes Inoise_cmp with: a white source of one Gaussian
# value of rms NA every NT has the one-sided density 2 NA^2 NT well below
# 1 / NT, so NA = sqrt(S / (2 NT)). On an RC of 40 NT either source holds
# kT/C within about 1 %.
def amplitude(density, step, share=2.0):
    return math.sqrt(density / (share * step))


def noise_deck(capacitance):
    return "\n".join([
        "rc low-pass under .noise", f".temp {TEMPERATURE:g}",
        "Vsource in 0 dc 0 ac 1", f"R1 in out {RESISTANCE:g}", f"C1 out 0 {capacitance:g}",
        ".control", "noise v(out) vsource dec 20 1 1e13",
        "setplot noise1", "let lowest = frequency[0]", "let density = onoise_spectrum[0]",
        "echo lowest_frequency = $&lowest", "echo density = $&density",
        "setplot noise2", "echo total = $&onoise_total",
        ".endc", ".end"]) + "\n"


def transient_deck(kind, capacitance, noise, step, seed, length_rc=LENGTH_RC):
    rc = RESISTANCE * capacitance
    # the bench's largest time step against its noise step
    largest = step * offset.LARGEST_STEP / offset.NOISE_STEP
    return "\n".join([
        f"rc low-pass on a {kind} source", f".temp {TEMPERATURE:g}",
        "Vsource in 0 dc 0 " + SOURCES[kind].format(amplitude=noise, step=step),
        f"R1 in out {RESISTANCE:g} noisy=0", f"C1 out 0 {capacitance:g}",
        ".control", f"setseed {seed}",
        f"tran {step:.9g} {(SETTLE_RC + length_rc) * rc:.9g} {SETTLE_RC * rc:.9g} {largest:.9g}",
        "linearize v(in) v(out)", "wrdata samples.txt v(in) v(out)",
        ".endc", ".end"]) + "\n"


def samples(folder, kind, capacitance, noise, step, seed, length_rc=LENGTH_RC):
    spice.run(transient_deck(kind, capacitance, noise, step, seed, length_rc), folder, "transient")
    columns = np.loadtxt(folder / "samples.txt")
    times, source, out = columns[:, 0], columns[:, 1], columns[:, 3]
    assert np.allclose(np.diff(times), step, rtol=1e-4), f"{folder}: the samples are not {step:.4g} s apart"
    assert times[-1] - times[0] == pytest.approx(length_rc * RESISTANCE * capacitance, rel=1e-3)
    return source, out


def batch_variance(values, block):
    """The variance of values and its standard error by batch means over blocks of block samples."""
    deviation = values - np.mean(values)
    count = len(values) // block
    blocks = np.mean(deviation[:count * block].reshape(count, block) ** 2, axis=1)
    return float(np.mean(blocks)), float(np.std(blocks, ddof=1) / math.sqrt(count)), count


def transient(folder, kind, capacitance, noise, step, seed):
    source, out = samples(folder, kind, capacitance, noise, step, seed)
    variance, error, blocks = batch_variance(out, round(BLOCK_RC * STEPS_PER_RC))
    return {"variance": variance, "error": error, "blocks": blocks, "amplitude": noise, "source": float(np.var(source))}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    root = tmp_path_factory.mktemp("trnoise")
    found = {}
    started = time.monotonic()
    seeds = iter(range(11, 100))
    for capacitance in CAPACITANCES:
        folder = root / f"{capacitance / 1e-15:g}f"
        figures = spice.figures(spice.run(noise_deck(capacitance), folder / "noise", "noise"), "noise.log")
        density = figures["density"][0] ** 2
        step = RESISTANCE * capacitance / STEPS_PER_RC
        found[capacitance] = {"lowest": figures["lowest_frequency"][0], "density": density,
                              "total": figures["total"][0] ** 2, "step": step}
        for kind in SOURCES:
            found[capacitance][kind] = transient(folder / kind, kind, capacitance, amplitude(density, step), step,
                                                 next(seeds))
    smallest = found[CAPACITANCES[0]]
    for kind in GATED:
        found["doubled", kind] = transient(root / f"doubled_{kind}", kind, CAPACITANCES[0],
                                           amplitude(smallest["density"], smallest["step"], share=1.0),
                                           smallest["step"], next(seeds))
    found["seconds"] = time.monotonic() - started
    return found


def kt_c(capacitance):
    return BOLTZMANN * KELVIN / capacitance


def within(run, expected):
    return abs(run["variance"] - expected) <= LIMIT * run["error"]


@pytest.mark.parametrize("capacitance", CAPACITANCES)
def test_noise_analysis_gives_4ktr_and_kt_c(runs, capacitance):
    run = runs[capacitance]
    assert run["lowest"] == pytest.approx(1.0)
    assert run["density"] == pytest.approx(4 * BOLTZMANN * KELVIN * RESISTANCE, rel=1e-3)
    assert run["total"] == pytest.approx(kt_c(capacitance), rel=5e-3)


# a flat 4 %, which still tells an rms from a peak or a variance
@pytest.mark.parametrize("kind", GATED)
@pytest.mark.parametrize("capacitance", CAPACITANCES)
def test_source_values_have_the_amplitude_as_rms(runs, kind, capacitance):
    run = runs[capacitance][kind]
    assert run["source"] / run["amplitude"] ** 2 == pytest.approx(1, abs=0.04)


@pytest.mark.parametrize("kind", GATED)
@pytest.mark.parametrize("capacitance", CAPACITANCES)
def test_batch_error_can_tell_a_factor_of_two(runs, kind, capacitance):
    run = runs[capacitance][kind]
    assert run["blocks"] == LENGTH_RC // BLOCK_RC
    assert run["error"] < 0.05 * run["variance"]


@pytest.mark.parametrize("kind", GATED)
@pytest.mark.parametrize("capacitance", CAPACITANCES)
def test_sized_source_holds_kt_c(runs, kind, capacitance, capsys):
    total = runs[capacitance]["total"]
    run = runs[capacitance][kind]
    with capsys.disabled():
        print(f"\n{kind} at {capacitance / 1e-15:g} fF: variance {run['variance'] / kt_c(capacitance):.4f} kT/C, "
              f"standard error {run['error'] / run['variance']:.2%}, .noise {total / kt_c(capacitance):.4f} kT/C, "
              f"source {run['source'] / run['amplitude'] ** 2:.4f} NA^2; ngspice {runs['seconds']:.1f} s")
    assert within(run, total), f"transient {run['variance']:.4g} V2 against .noise {total:.4g} V2"
    assert within(run, kt_c(capacitance)), f"transient {run['variance']:.4g} V2 against kT/C {kt_c(capacitance):.4g} V2"


@pytest.mark.parametrize("kind", GATED)
def test_source_of_twice_the_power_fails(runs, kind):
    capacitance = CAPACITANCES[0]
    doubled = runs["doubled", kind]
    assert doubled["error"] < 0.05 * doubled["variance"]
    assert not within(doubled, runs[capacitance]["total"])
    assert not within(doubled, kt_c(capacitance))
    assert within(doubled, 2 * kt_c(capacitance))


@pytest.mark.parametrize("kind", GATED)
def test_variance_falls_as_one_over_c(runs, kind):
    small, large = (runs[capacitance][kind] for capacitance in CAPACITANCES)
    ratio = small["variance"] / large["variance"]
    error = ratio * math.hypot(small["error"] / small["variance"], large["error"] / large["variance"])
    expected = CAPACITANCES[1] / CAPACITANCES[0]
    assert abs(ratio - expected) <= LIMIT * error, f"ratio {ratio:.3f} +- {error:.3f}, not {expected:g}"
    for wrong in (math.sqrt(expected), expected ** 2):
        assert abs(ratio - wrong) > LIMIT * error


def test_trnoise_score(runs, capsys):
    with capsys.disabled():
        for capacitance in CAPACITANCES:
            run = runs[capacitance]["trnoise"]
            print(f"\ntrnoise at {capacitance / 1e-15:g} fF, a score that gates nothing: variance "
                  f"{run['variance'] / kt_c(capacitance):.4f} kT/C, standard error {run['error'] / run['variance']:.2%}")
    assert all(math.isfinite(runs[capacitance]["trnoise"]["variance"]) for capacitance in CAPACITANCES)


def test_offset_sizes_its_comparator_source_by_this_rule():
    density = 3.7e-24
    sizing = offset.Sizing(corner="tt", storage_capacitance=1e-15, capacitances={}, kt_c=2e-3, white_input=1e-17,
                           gain=2.0, transimpedance=1e4, current_density=density, integration=1e-10,
                           comparator_sigma=1e-3, threshold=0.4)
    assert sizing.amplitudes()["na_cmp"] == pytest.approx(amplitude(density, offset.NOISE_STEP), rel=1e-12)
    assert sizing.amplitudes()["na_sn"] == 2e-3


def test_trrandom_repeats_under_its_seed(tmp_path):
    capacitance = CAPACITANCES[0]
    step = RESISTANCE * capacitance / STEPS_PER_RC
    noise = amplitude(4 * BOLTZMANN * KELVIN * RESISTANCE, step)
    first, second, other = (samples(tmp_path / name, "trrandom", capacitance, noise, step, seed, 100)[1]
                            for name, seed in (("first", 7), ("second", 7), ("other", 8)))
    assert np.array_equal(first, second)
    assert not np.allclose(first, other)
