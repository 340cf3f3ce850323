# Replica kick measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "kick.py"
KICK = 20e-6
STOP = 30e-6
STEP = 2e-9


def run(folder, stop=STOP):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT), "--stop", str(stop)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done, figures


def write(folder, response, level=0.45, stop=STOP):
    count = int(round(stop / STEP))
    with open(folder / "replica.txt", "w") as stream:
        for i in range(count + 1):
            t = i * STEP
            value = level + (response(t - KICK) if t >= KICK else 0.0)
            stream.write(f" {t:.10e} {value:.10e}\n")


# Damped second-order bump from zero to a held shift, with a known overshoot
def second_order(move, shift, zeta, wn):
    wd = wn * math.sqrt(1 - zeta**2)

    def response(t):
        return shift + (move - shift) * math.exp(-zeta * wn * t) * math.cos(wd * t) if t > 0 else 0.0

    return response


def test_first_order_return(tmp_path):
    print("kick: a 10 mV jump that decays with tau 0.1 us")
    write(tmp_path, lambda t: 10e-3 * math.exp(-t / 0.1e-6))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["kick_move_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["kick_settle_us"] == pytest.approx(0.1 * math.log(50), rel=0.03)
    assert figures["kick_overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_ringing_overshoot_both_signs(tmp_path, sign):
    print(f"kick: a ringing return of sign {sign}")
    zeta, wn = 0.3, 2 * math.pi * 2e6
    write(tmp_path, second_order(sign * 8e-3, 0.0, zeta, wn))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["kick_move_mv"] == pytest.approx(8.0, rel=0.01)

    # First swing past zero of the damped cosine, where tan(wd t) = -a / wd
    a = zeta * wn
    wd = wn * math.sqrt(1 - zeta**2)
    swing = (math.pi - math.atan(a / wd)) / wd
    expected = math.exp(-a * swing) * abs(math.cos(wd * swing)) * 100
    assert figures["kick_overshoot_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["kick_settle_us"] > 0.2


def test_larger_move_sets_the_band(tmp_path):
    print("kick: the band follows the move, so a 5 times larger kick settles later")
    write(tmp_path, lambda t: 2e-3 * math.exp(-t / 0.2e-6))
    done, small = run(tmp_path)
    write(tmp_path, lambda t: 10e-3 * math.exp(-t / 0.2e-6) + 0.0 * t)
    done, large = run(tmp_path)
    assert small["kick_settle_us"] == pytest.approx(large["kick_settle_us"], rel=0.02)


def test_still_moving_fails(tmp_path):
    print("kick: a node still outside its band at the end must fail")
    write(tmp_path, lambda t: 10e-3 * math.exp(-t / 20e-6))
    done, _ = run(tmp_path)
    assert done.returncode != 0
    assert "still" in done.stderr


def test_no_kick_fails(tmp_path):
    print("kick: a flat node must fail")
    write(tmp_path, lambda t: 0.0)
    done, _ = run(tmp_path)
    assert done.returncode != 0


def test_short_run_fails(tmp_path):
    print("kick: a run cut before its stop must fail")
    write(tmp_path, lambda t: 10e-3 * math.exp(-t / 0.1e-6), stop=24e-6)
    done, _ = run(tmp_path)
    assert done.returncode != 0


@pytest.mark.parametrize("text", ["", "0 0.45\n", "0 0.45\n1e-6 abc\n", "0 0.45\n1e-6 0.45 3\n", "0 0.45\n1e-6 0.4"])
def test_garbled_fails(tmp_path, text):
    print("kick: a garbled file must fail")
    (tmp_path / "replica.txt").write_text(text)
    done, _ = run(tmp_path)
    assert done.returncode != 0


def test_missing_fails(tmp_path):
    print("kick: a missing file must fail")
    done, _ = run(tmp_path)
    assert done.returncode != 0
