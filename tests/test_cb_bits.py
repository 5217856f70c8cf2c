import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cb_bits.sp"
BINARY = [1, 2, 4, 8, 16, 32, 64]


def stand_in(inn_ff, inp_ff):
    """A Cb bank of ideal capacitors, each switched to the output bus of its half by a level-1 NMOS
    with no capacitance of its own."""
    lines = [".subckt cb_bank vdd vss inp inn outp outn vcm "
             + " ".join(f"en{bit} en{bit}_b" for bit in range(7)) + " cx cx_b fl",
             ".model bit_switch nmos level=1 vto=0.3 kp=1e-3"]
    for bit, (n, p) in enumerate(zip(inn_ff, inp_ff)):
        lines += [f"cn{bit} inn n{bit} {n}f", f"mn{bit} n{bit} en{bit} outn 0 bit_switch", f"rn{bit} n{bit} vcm 1e12",
                  f"cp{bit} inp p{bit} {p}f", f"mp{bit} p{bit} en{bit} outp 0 bit_switch", f"rp{bit} p{bit} vcm 1e12"]
    return "\n".join(lines + [".ends cb_bank"])


def run_deck(tmp_path, inn_ff, inp_ff):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "cb_bits.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{stand_in(inn_ff, inp_ff)}\n{body}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    bits = re.findall(r"^bit (\d): inn half (\S+) fF, inp half (\S+) fF$", run.stdout, re.M)
    return {name: float(value) for name, value in figures.items()}, [(float(n), float(p)) for _, n, p in bits]


def with_bit(bit, weight):
    return [weight if index == bit else value for index, value in enumerate(BINARY)]


def test_binary_bank_reads_its_weights_and_no_error(tmp_path):
    figures, bits = run_deck(tmp_path, BINARY, BINARY)
    assert figures["bit_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["lsb_inn_ff"] == pytest.approx(1.0, rel=1e-4) and figures["lsb_inp_ff"] == pytest.approx(1.0, rel=1e-4)
    assert [n for n, _ in bits] == pytest.approx(BINARY, rel=1e-4)
    assert [p for _, p in bits] == pytest.approx(BINARY, rel=1e-4)


@pytest.mark.parametrize("inn, inp", [(with_bit(3, 9), BINARY), (BINARY, with_bit(3, 9))])
def test_one_heavy_bit_in_either_half(tmp_path, inn, inp):
    # span 128 units, LSB 128/127: bit 3 reads 9 x 127/128 = 8.93 LSB against 8
    figures, _ = run_deck(tmp_path, inn, inp)
    assert figures["bit_error_lsb"] == pytest.approx(9 * 127 / 128 - 8, rel=1e-4)


@pytest.mark.parametrize("inn, inp", [(with_bit(3, 7), with_bit(5, 33)), (with_bit(5, 33), with_bit(3, 7))])
def test_worst_of_both_halves_in_either_order(tmp_path, inn, inp):
    # bit 3 at 7 of a 126 span is 0.944 LSB light; bit 5 at 33 of a 128 span is 0.742 LSB heavy
    figures, _ = run_deck(tmp_path, inn, inp)
    assert figures["bit_error_lsb"] == pytest.approx(abs(7 * 127 / 126 - 8), rel=1e-4)


def test_a_bit_that_never_switches_fails_the_row(tmp_path):
    figures, _ = run_deck(tmp_path, with_bit(6, 0), BINARY)
    # the span is 63 units: bit 6 reads 0 against 64 LSB, which no half-LSB limit can pass
    assert figures["bit_error_lsb"] == pytest.approx(64, rel=1e-4)
