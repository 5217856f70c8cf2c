import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise_island as island  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise_island"
SCRIPT = ROOT / "benches" / "noise_island.py"
T_27C = 300.15


def values(c_island=193e-15, cs=100e-15, **changes):
    """Deck values of a 193 fF island on CS = 100 fF at 27 C, as the deck writes them."""
    result = {
        "temp_k": T_27C, "cs_design_ff": 100.0, "freq_lo_hz": 1e7, "freq_hi_hz": 2e7,
        "island_g_lo": 1e-6, "island_b_lo": 2 * math.pi * 1e7 * c_island,
        "island_g_hi": 1e-6, "island_b_hi": 2 * math.pi * 2e7 * c_island,
        "cs_b_lo": 2 * math.pi * 1e7 * cs, "cs_b_hi": 2 * math.pi * 2e7 * cs,
        "transfer_uv": 300.0, "flush_uv": 149.314,
    }
    result.update(changes)
    return result


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True,
                          cwd=ROOT, check=False)


def test_reset_known_answer():
    # sqrt(2 x 1.380649e-23 x 300.15 x 193e-15) / 100e-15 = 399.95 uV; CS alone would give 287.89 uV
    assert island.reset_noise(193e-15, 100e-15, T_27C) == pytest.approx(399.95e-6, rel=1e-4)
    assert island.reset_floor(100e-15, T_27C) == pytest.approx(287.89e-6, rel=1e-4)


def test_capacitance_of_a_known_susceptance():
    # 100 fF at 10 MHz has a susceptance of 2 pi 1e7 100e-15 = 6.2832 uS
    assert island.capacitance(6.2832e-6, 1e7) == pytest.approx(100e-15, rel=1e-4)


def test_figures_of_a_known_island():
    result = island.figures(values())
    assert result["island_ff"] == pytest.approx(193.0, rel=1e-6)
    assert result["cs_ff"] == pytest.approx(100.0, rel=1e-6)
    assert result["reset_uv"] == pytest.approx(399.95, rel=1e-4)
    assert result["reset_floor_uv"] == pytest.approx(287.89, rel=1e-4)
    # 300 uV of transfer noise with this island is about 520 uV, not the 435 uV of the old deck
    assert result["noise_uv"] == pytest.approx(math.sqrt(399.95 ** 2 + 300 ** 2 + 149.314 ** 2), rel=1e-4)


def test_island_below_cs_fails():
    # the old deck's 93 fF left CS out: 277.6 uV against a floor of 287.9 uV
    with pytest.raises(island.NoiseError, match="below the floor"):
        island.figures(values(c_island=93e-15))


def test_floor_takes_the_design_cs_when_smaller():
    # CS read 8 % high: 283.4 uV clears the measured CS's floor of 277.0 uV, not the design's 287.9 uV
    assert island.reset_noise(113e-15, 108e-15, T_27C) > island.reset_floor(108e-15, T_27C)
    with pytest.raises(island.NoiseError, match="below the floor"):
        island.figures(values(c_island=113e-15, cs=108e-15))


def test_check_floor_refuses_nan():
    with pytest.raises(island.NoiseError):
        island.check_floor(float("nan"), 287.89e-6)


@pytest.mark.parametrize("changes, message", [
    ({"island_g_lo": 2e-5}, "not floating"),
    ({"island_b_hi": 2 * math.pi * 2e7 * 180e-15}, "depends on frequency"),
    ({"cs_b_lo": 2 * math.pi * 1e7 * 120e-15, "cs_b_hi": 2 * math.pi * 2e7 * 120e-15}, "design value"),
    ({"island_b_lo": -1.2e-5}, "must be positive"),
    ({"temp_k": 0.0}, "must be positive"),
    ({"transfer_uv": float("nan")}, "not a finite number"),
])
def test_unphysical_inputs_fail(changes, message):
    with pytest.raises(island.NoiseError, match=message):
        island.figures(values(**changes))


def test_read_inputs_of_the_good_case():
    read = island.read_inputs(CASES / "good" / island.INPUT)
    assert set(read) == set(island.KEYS)
    assert island.figures(read)["reset_uv"] == pytest.approx(399.95, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("garbled", "expected 'name value'"),
    ("missing", "missing cs_b_hi"),
])
def test_read_inputs_refuses_garbled_and_missing(case, message):
    with pytest.raises(island.NoiseError, match=message):
        island.read_inputs(CASES / case / island.INPUT)


def test_read_inputs_refuses_a_missing_file():
    with pytest.raises(island.NoiseError, match="cannot read"):
        island.read_inputs(CASES / "none" / island.INPUT)


def test_script_prints_the_figures():
    done = run_script(CASES / "good")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"island_ff", "cs_ff", "reset_uv", "reset_floor_uv", "noise_uv"}
    assert float(printed["reset_uv"]) == pytest.approx(399.95, rel=1e-4)


@pytest.mark.parametrize("case", ["below_floor", "garbled", "missing", "none"])
def test_script_exits_nonzero_on_failure(case):
    done = run_script(CASES / case)
    assert done.returncode != 0
    assert "noise_uv" not in done.stdout
    assert "noise_island:" in done.stderr


def test_script_without_its_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True,
                          cwd=ROOT, check=False)
    assert done.returncode != 0
